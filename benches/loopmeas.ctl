*ng_script
* Loop-gain measurement
.control

* ---- inputs: the two injection plots ----
let lx_roles = $?loopmeas_v + $?loopmeas_i
if lx_roles ne 2
  echo "Error: loopmeas: set loopmeas_v and loopmeas_i to the voltage and current injection plots before sourcing"
  quit 1
end
set lx_pv = $loopmeas_v
set lx_pi = $loopmeas_i
let lx_n = 0
let lx_n = length({$lx_pv}.frequency)
let lx_ni = 0
let lx_ni = length({$lx_pi}.frequency)
if lx_n lt 3
  echo "Error: loopmeas: plot $lx_pv has no frequency sweep of three points or more"
  quit 1
end
if lx_ni ne lx_n
  echo "Error: loopmeas: plots $lx_pv and $lx_pi sweep different frequencies"
  quit 1
end
let lx_f = real({$lx_pv}.frequency)
let lx_ok = 0
let lx_ok = vecmax(abs(lx_f - real({$lx_pi}.frequency))/lx_f) lt 1e-9
if lx_ok = 0
  echo "Error: loopmeas: plots $lx_pv and $lx_pi sweep different frequencies"
  quit 1
end
let lx_len = 0
let lx_len = length({$lx_pv}.lm_vx) + length({$lx_pv}.lm_vy) + length({$lx_pi}.lm_ix) + length({$lx_pi}.lm_iy)
if lx_len ne 4*lx_n
  echo "Error: loopmeas: lm_vx and lm_vy in plot $lx_pv, lm_ix and lm_iy in plot $lx_pi, each of the sweep's length, are needed"
  quit 1
end

* ---- Middlebrook: voltage and current return ratios, then the loop gain ----
let lx_tv = -{$lx_pv}.lm_vy/{$lx_pv}.lm_vx
let lx_ti = -{$lx_pi}.lm_iy/{$lx_pi}.lm_ix
let lx_t = (lx_tv*lx_ti - 1)/(lx_tv + lx_ti + 2)
let lx_mag = abs(lx_t)
let lx_ok = 0
let lx_ok = vecmax((lx_mag ne lx_mag) or (lx_mag gt 1e200) or (lx_mag le 0)) = 0
if lx_ok = 0
  echo "Error: loopmeas: the loop gain holds a NaN, an infinity or a zero"
  quit 1
end

* ---- negative feedback above unity where the sweep starts ----
let lx_ok = (real(lx_t[0]) gt 0) and (lx_mag[0] gt 1)
if lx_ok = 0
  echo "Error: loopmeas: the loop gain at the sweep's start is not above unity with negative feedback"
  quit 1
end

* ---- one crossing of unity ----
let lx_below = lx_mag lt 1
let lx_cross = 0
let lx_cross = mean(lx_below[1,lx_n-1] ne lx_below[0,lx_n-2])*(lx_n - 1)
if lx_cross = 0
  echo "Error: loopmeas: the loop gain does not fall through unity within the sweep"
  quit 1
end
if lx_cross gt 1.5
  echo "Error: loopmeas: the loop gain crosses unity more than once"
  quit 1
end

* ---- interpolate in log frequency and log gain ----
let lx_idx = vector(lx_n)
let lx_k = vecmin(lx_idx + (1 - lx_below)*lx_n)
let lx_g0 = log10(lx_mag[lx_k-1])
let lx_g1 = log10(lx_mag[lx_k])
let lx_w = lx_g0/(lx_g0 - lx_g1)
let lx_ph = cph(lx_t)*180/pi
let lx_fu = 10^(log10(lx_f[lx_k-1]) + lx_w*(log10(lx_f[lx_k]) - log10(lx_f[lx_k-1])))
let lx_phu = lx_ph[lx_k-1] + lx_w*(lx_ph[lx_k] - lx_ph[lx_k-1])

* ---- figures ----
let ugf_mhz = lx_fu/1e6
let pm_deg = 180 + lx_phu
let t0_db = 20*log10(lx_mag[0])
echo "t0_db = $&t0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc

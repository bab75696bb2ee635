*ng_script
* Turn-on after EN rises: the gain of each tone burst, and the bias read on the coarse step
.control

* constants: gain band, points a cycle, the span before the last burst where the bias is read, the
* drift allowed there, the pair current's settling band, and the floor of both against a dead bias
let ux_band_db = 0.5
let ux_ppc_min = 20
let ux_span = 1u
let ux_drift_max = 0.01
let ux_ipair_band = 0.02
let ux_ifloor = 1m

* ---- inputs ----
let ux_n = 0
let ux_n = length(time)
if ux_n lt 3
  echo "Error: turnmeas: plot $curplot has no time sweep of three points or more"
  quit 1
end
foreach ux_v tn_vin tn_vout tn_idd tn_isink tn_ipair tn_vg
  let ux_len = 0
  let ux_len = length({$ux_v})
  if ux_len ne ux_n
    echo "Error: turnmeas: plot $curplot has no vector $ux_v of the time sweep's length"
    quit 1
  end
  let ux_ok = 0
  let ux_ok = vecmax(({$ux_v} ne {$ux_v}) or (abs({$ux_v}) gt 1e200)) eq 0
  if ux_ok = 0
    echo "Error: turnmeas: $ux_v holds a NaN or infinity"
    quit 1
  end
end
foreach ux_v tn_ten tn_fin
  let ux_len = 0
  let ux_len = length({$ux_v})
  let ux_ok = 0
  let ux_ok = (ux_len eq 1) and ({$ux_v} gt 0) and ({$ux_v} lt 1e200)
  if ux_ok = 0
    echo "Error: turnmeas: $ux_v is not a number above zero in plot $curplot"
    quit 1
  end
end
let ux_nb = 0
let ux_nb = length(tn_w0)
let ux_len = 0
let ux_len = length(tn_w1)
let ux_ok = 0
let ux_ok = (ux_nb ge 2) and (ux_len eq ux_nb)
if ux_ok = 0
  echo "Error: turnmeas: tn_w0 and tn_w1 are not two lists of two windows or more"
  quit 1
end

* ---- windows: after EN rises, in order, whole cycles, inside the run ----
let ux_t = time
let ux_cyc = (tn_w1 - tn_w0)*tn_fin
let ux_ok = 0
let ux_ok = (vecmin(ux_cyc) ge 1) and (vecmax(abs(ux_cyc - floor(ux_cyc + 0.5))) le 1e-3)
let ux_ok = ux_ok and (tn_w0[0] gt tn_ten) and (tn_w1[ux_nb-1] le ux_t[ux_n-1])
let ux_ok = ux_ok and (vecmin(tn_w0[1,ux_nb-1] - tn_w1[0,ux_nb-2]) gt 0)
let ux_ok = ux_ok and (tn_w0[ux_nb-1] - 2*ux_span ge tn_ten)
if ux_ok = 0
  echo "Error: turnmeas: the windows are not whole cycles in order after EN rises and inside the run, or the last one comes less than 2 us after EN"
  quit 1
end

* ---- gain of each burst: trapezoid DFT over its window ----
let ux_dt = ux_t[1,ux_n-1] - ux_t[0,ux_n-2]
let ux_w = 2*pi*tn_fin
let ux_ci = tn_vin*cos(ux_w*ux_t)
let ux_si = tn_vin*sin(ux_w*ux_t)
let ux_co = tn_vout*cos(ux_w*ux_t)
let ux_so = tn_vout*sin(ux_w*ux_t)
let ux_ci = (ux_ci[1,ux_n-1] + ux_ci[0,ux_n-2])/2
let ux_si = (ux_si[1,ux_n-1] + ux_si[0,ux_n-2])/2
let ux_co = (ux_co[1,ux_n-1] + ux_co[0,ux_n-2])/2
let ux_so = (ux_so[1,ux_n-1] + ux_so[0,ux_n-2])/2
let ux_gain = vector(ux_nb)
let ux_tc = (tn_w0 + tn_w1)/2 - tn_ten
let ux_k = 0
while ux_k lt ux_nb
  let ux_a = tn_w0[ux_k]
  let ux_b = tn_w1[ux_k]
  let ux_in = (ux_t[0,ux_n-2] ge ux_a - 1e-15) and (ux_t[1,ux_n-1] le ux_b + 1e-15)
  let ux_len = mean(ux_in*ux_dt)*(ux_n - 1)
  let ux_ok = 0
  let ux_ok = (abs(ux_len - (ux_b - ux_a)) le 1e-3/tn_fin) and (vecmax(ux_in*ux_dt)*tn_fin*ux_ppc_min le 1)
  if ux_ok = 0
    echo "Error: turnmeas: a burst's window is not covered by steps of a twentieth of a cycle or less"
    quit 1
  end
  let ux_ai = 2*sqrt(mean(ux_in*ux_dt*ux_ci)^2 + mean(ux_in*ux_dt*ux_si)^2)/mean(ux_in*ux_dt)
  let ux_ao = 2*sqrt(mean(ux_in*ux_dt*ux_co)^2 + mean(ux_in*ux_dt*ux_so)^2)/mean(ux_in*ux_dt)
  let ux_ok = 0
  let ux_ok = ux_ai gt 1e-12
  if ux_ok = 0
    echo "Error: turnmeas: no tone at the input in a burst's window"
    quit 1
  end
  * a dead output reads -300 dB, a figure, not a void run
  let ux_gain[ux_k] = 20*log10(max(ux_ao/ux_ai, 1e-15))
  let ux_g = ux_gain[ux_k]
  let ux_tcu = 1e6*ux_tc[ux_k]
  echo "turnmeas: burst at $&ux_tcu us after EN rises: gain $&ux_g dB"
  let ux_k = ux_k + 1
end

* ---- turn-on: the last burst more than 0.5 dB from the final one, interpolated to the next ----
let ux_gf = ux_gain[ux_nb-1]
let ux_err = abs(ux_gain - ux_gf)
let ux_ok = 0
let ux_ok = ux_err[ux_nb-2] le ux_band_db
if ux_ok = 0
  echo "Error: turnmeas: the burst before the last is more than 0.5 dB from the last: the gain has not settled"
  quit 1
end
let ux_out = ux_err gt ux_band_db
if vecmax(ux_out) gt 0
  let ux_idx = vector(ux_nb)
  let ux_k = vecmax(ux_out*ux_idx)
  let ux_e0 = ux_err[ux_k]
  let ux_e1 = ux_err[ux_k+1]
  let ux_t0 = ux_tc[ux_k]
  let ux_t1 = ux_tc[ux_k+1]
  let ux_turnon = ux_t0 + (ux_t1 - ux_t0)*(ux_e0 - ux_band_db)/(ux_e0 - ux_e1)
else
  * within the band from the first burst on: its time bounds the turn-on
  let ux_turnon = ux_tc[0]
end

* ---- bias on the coarse step: the span before the last burst, and the one before it ----
let ux_mid = ux_t[0,ux_n-2]
let ux_fin = (ux_mid ge tn_w0[ux_nb-1] - ux_span) and (ux_t[1,ux_n-1] le tn_w0[ux_nb-1])
let ux_pre = (ux_mid ge tn_w0[ux_nb-1] - 2*ux_span) and (ux_t[1,ux_n-1] le tn_w0[ux_nb-1] - ux_span)
let ux_ok = 0
let ux_ok = (vecmax(ux_fin) gt 0) and (vecmax(ux_pre) gt 0)
if ux_ok = 0
  echo "Error: turnmeas: no time step in the 2 us before the last burst"
  quit 1
end
let ux_ip = (tn_ipair[1,ux_n-1] + tn_ipair[0,ux_n-2])/2
let ux_ipf = mean(ux_fin*ux_dt*ux_ip)/mean(ux_fin*ux_dt)
let ux_ipp = mean(ux_pre*ux_dt*ux_ip)/mean(ux_pre*ux_dt)
* a dead bias is measured, not voided: drift and band are judged against 1 mA when the current is less
let ux_iscale = ux_ipf
if abs(ux_ipf) lt ux_ifloor
  let ux_iscale = ux_ifloor
end
let ux_ok = 0
let ux_ok = abs(ux_ipp - ux_ipf) le ux_drift_max*ux_iscale
if ux_ok = 0
  echo "Error: turnmeas: the pair's current moves by more than 1 % before the last burst"
  quit 1
end
let ux_id = (tn_idd[1,ux_n-1] + tn_idd[0,ux_n-2])/2
let ux_is = (tn_isink[1,ux_n-1] + tn_isink[0,ux_n-2])/2
let ux_vg = (tn_vg[1,ux_n-1] + tn_vg[0,ux_n-2])/2
* the pair's settling: the first time point after its last one outside the 2 % band
let ux_outp = (ux_t gt tn_ten)*(abs(tn_ipair - ux_ipf) gt ux_ipair_band*ux_iscale)
let ux_ipair_t = 0
if vecmax(ux_outp) gt 0
  let ux_idx = vector(ux_n)
  let ux_k = vecmax(ux_outp*ux_idx)
  if ux_k ge ux_n - 1
    echo "Error: turnmeas: the pair's current is outside its 2 % band at the run's end"
    quit 1
  end
  let ux_ipair_t = ux_t[ux_k+1] - tn_ten
end

* ---- figures ----
let turnon_us = 1e6*ux_turnon
let gain_db = ux_gf
let gain_first_db = ux_gain[0]
let ipair_us = 1e6*ux_ipair_t
let ipair_ma = 1e3*ux_ipf
let isink_ma = 1e3*mean(ux_fin*ux_dt*ux_is)/mean(ux_fin*ux_dt)
let idd_ma = 1e3*mean(ux_fin*ux_dt*ux_id)/mean(ux_fin*ux_dt)
let vg_v = mean(ux_fin*ux_dt*ux_vg)/mean(ux_fin*ux_dt)
echo "turnon_us = $&turnon_us"
echo "gain_db = $&gain_db"
echo "gain_first_db = $&gain_first_db"
echo "ipair_us = $&ipair_us"
echo "ipair_ma = $&ipair_ma"
echo "isink_ma = $&isink_ma"
echo "idd_ma = $&idd_ma"
echo "vg_v = $&vg_v"
.endc

*ng_script
* Start-up measurement
.control

* constants: final-value window, band
let sx_final = 10u
let sx_band = 0.02
let sx_floor = 1m

* ---- inputs ----
let sx_n = 0
let sx_n = length(time)
if sx_n lt 2
  echo "Error: startmeas: plot $curplot has no time sweep of two points or more"
  quit 1
end
let sx_len = 0
let sx_len = length(sm_idd)
if sx_len ne sx_n
  echo "Error: startmeas: plot $curplot has no vector sm_idd of the time sweep's length"
  quit 1
end
let sx_ok = 0
let sx_ok = vecmax((sm_idd ne sm_idd) or (abs(sm_idd) gt 1e200)) eq 0
if sx_ok = 0
  echo "Error: startmeas: sm_idd holds a NaN or infinity"
  quit 1
end
let sx_len = 0
let sx_len = length(sm_isink)
if sx_len ne sx_n
  echo "Error: startmeas: plot $curplot has no vector sm_isink of the time sweep's length"
  quit 1
end
let sx_ok = 0
let sx_ok = vecmax((sm_isink ne sm_isink) or (abs(sm_isink) gt 1e200)) eq 0
if sx_ok = 0
  echo "Error: startmeas: sm_isink holds a NaN or infinity"
  quit 1
end
let sx_len = 0
let sx_len = length(sm_tramp)
let sx_ok = 0
let sx_ok = (sx_len eq 1) and (sm_tramp ge 0) and (sm_tramp lt 1e200)
if sx_ok = 0
  echo "Error: startmeas: sm_tramp is not a time of zero or more in plot $curplot"
  quit 1
end

* final-value window, after the ramp
let sx_t = time
let sx_tend = sx_t[sx_n-1]
let sx_tfin0 = sx_tend - sx_final
let sx_ok = 0
let sx_ok = sx_tfin0 ge sm_tramp
if sx_ok = 0
  echo "Error: startmeas: the run ends less than 10 us after the ramp"
  quit 1
end

* ---- settled, judged before any figure ----
* A trapezoid mean over the steps inside the window stands in for ifin, which meas prints.
let sx_dt = sx_t[1,sx_n-1] - sx_t[0,sx_n-2]
let sx_mid = (sm_idd[1,sx_n-1] + sm_idd[0,sx_n-2])/2
let sx_in = sx_t[0,sx_n-2] ge sx_tfin0
let sx_iest = 0
let sx_iest = mean(sx_in*sx_dt*sx_mid)/mean(sx_in*sx_dt)
let sx_smid = (sm_isink[1,sx_n-1] + sm_isink[0,sx_n-2])/2
let sx_isink = mean(sx_in*sx_dt*sx_smid)/mean(sx_in*sx_dt)
let sx_ok = 0
let sx_ok = sx_iest gt 0
if sx_ok = 0
  echo "Error: startmeas: the final supply current is zero or less"
  quit 1
end
let sx_scale = sx_iest
if sx_iest lt sx_floor
  let sx_scale = sx_floor
end
let sx_dev = abs(sm_idd - sx_iest)/sx_scale
let sx_ok = 0
let sx_ok = vecmax((sx_t ge sx_tfin0)*sx_dev) lt sx_band
if sx_ok = 0
  echo "Error: startmeas: the supply current has not settled, it leaves the 2 % band in the last 10 us"
  quit 1
end
let sx_leaves = 0
let sx_leaves = vecmax(sx_dev) gt sx_band

* ---- final value and last exit from the band ----
* sentinels: a failed measure keeps its old value
let ifin = -1
let tlast = -1
meas tran ifin avg sm_idd from=$&sx_tfin0 to=$&sx_tend
let sx_err = abs(sm_idd - ifin)/sx_scale
if sx_leaves
  meas tran tlast when sx_err=0.02 cross=last
else
  let tlast = sx_t[0]
end
let sx_ok = 0
let sx_ok = (ifin gt 0) and (tlast ge 0) and (tlast le sx_tfin0)
if sx_ok = 0
  echo "Error: startmeas: a measure failed, or the last exit from the band lies in the last 10 us"
  quit 1
end

* ---- figures ----
let settle = tlast - sm_tramp
if settle lt 0
  let settle = 0
end
let settle_us = settle*1e6
let idd_ma = ifin*1e3
let isink_ma = sx_isink*1e3
echo "settle_us = $&settle_us"
echo "idd_ma = $&idd_ma"
echo "isink_ma = $&isink_ma"
.endc

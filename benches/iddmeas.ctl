*ng_script
* Settled supply current
.control

* constants: final window, settling band and its floor
let ix_win = 1u
let ix_band = 0.005
let ix_floor = 1u

* ---- inputs ----
let ix_n = 0
let ix_n = length(time)
if ix_n lt 3
  echo "Error: iddmeas: plot $curplot has no time sweep of three points or more"
  quit 1
end
let ix_len = 0
let ix_len = length(im_idd)
if ix_len ne ix_n
  echo "Error: iddmeas: plot $curplot has no vector im_idd of the time sweep's length"
  quit 1
end
let ix_ok = 0
let ix_ok = vecmax((im_idd ne im_idd) or (abs(im_idd) gt 1e200)) eq 0
if ix_ok = 0
  echo "Error: iddmeas: im_idd holds a NaN or infinity"
  quit 1
end
let ix_len = 0
let ix_len = length(im_tramp)
let ix_ok = 0
let ix_ok = (ix_len eq 1) and (im_tramp ge 0) and (im_tramp lt 1e200)
if ix_ok = 0
  echo "Error: iddmeas: im_tramp is not a time of zero or more in plot $curplot"
  quit 1
end

* ---- window: the last microsecond, after the ramp ----
let ix_t = time
let ix_t1 = ix_t[ix_n-1]
let ix_t0 = ix_t1 - ix_win
let ix_tm = ix_t1 - ix_win/2
let ix_ok = 0
let ix_ok = ix_t0 ge im_tramp
if ix_ok = 0
  echo "Error: iddmeas: the run ends less than 1 us after the ramp"
  quit 1
end

* ---- trapezoid means over the window's halves ----
let ix_dt = ix_t[1,ix_n-1] - ix_t[0,ix_n-2]
let ix_mid = (im_idd[1,ix_n-1] + im_idd[0,ix_n-2])/2
let ix_first = (ix_t[0,ix_n-2] ge ix_t0) and (ix_t[1,ix_n-1] le ix_tm)
let ix_second = ix_t[0,ix_n-2] ge ix_tm
let ix_ok = 0
let ix_ok = (vecmax(ix_first) gt 0) and (vecmax(ix_second) gt 0)
if ix_ok = 0
  echo "Error: iddmeas: no time step inside a half of the final window"
  quit 1
end
let ix_i1 = mean(ix_first*ix_dt*ix_mid)/mean(ix_first*ix_dt)
let ix_i2 = mean(ix_second*ix_dt*ix_mid)/mean(ix_second*ix_dt)

* ---- settled: the halves agree ----
let ix_scale = abs(ix_i2)
if ix_scale lt ix_floor
  let ix_scale = ix_floor
end
let ix_ok = 0
let ix_ok = abs(ix_i2 - ix_i1) lt ix_band*ix_scale
if ix_ok = 0
  echo "Error: iddmeas: the supply current moves by 0.5 % or more within the last microsecond"
  quit 1
end

* ---- a supply delivers current ----
let ix_ok = 0
let ix_ok = ix_i2 gt 0
if ix_ok = 0
  echo "Error: iddmeas: the settled supply current is zero or negative; im_idd is the current into the IP"
  quit 1
end

* ---- figure ----
let idd_ma = 1e3*(ix_i1 + ix_i2)/2
echo "idd_ma = $&idd_ma"
.endc

*ng_script
* Two-tone intermodulation measurement
.control

* constants: grid and window tolerances, least points a cycle, least tone ratio, amplitude floor
let ix_tol = 1e-6
let ix_cyc_tol = 1e-3
let ix_ppc_min = 20
let ix_tone_ratio = 0.1
let ix_floor = 1e-15

* ---- inputs ----
if $?im_tag = 0
  echo "Error: twotone: no variable im_tag names this level's figures"
  quit 1
end
let ix_n = 0
let ix_n = length(time)
if ix_n lt 2
  echo "Error: twotone: plot $curplot has no time sweep of two points or more"
  quit 1
end
foreach ix_v im_f1 im_f2 im_tw0 im_tw1 im_pin_dbm
  let ix_len = 0
  let ix_len = length({$ix_v})
  let ix_ok = 0
  let ix_ok = (ix_len eq 1) and ({$ix_v} eq {$ix_v}) and (abs({$ix_v}) lt 1e200)
  if ix_ok = 0
    echo "Error: twotone: $ix_v is not a finite number in plot $curplot"
    quit 1
  end
end
* levels: a new level differs from the one before, and a headline level comes first or now
if $?im_last_pin
  let ix_dp = im_pin_dbm - ($im_last_pin)
  if abs(ix_dp) lt 0.1
    echo "Error: twotone: level $im_tag is within 0.1 dB of the level before"
    quit 1
  end
end
if $?im_final
  if $?im_headline = 0
    if $?im_headline_iip3 = 0
      echo "Error: twotone: no level was marked im_headline before the final one"
      quit 1
    end
  end
end
foreach ix_v im_vin im_vout im_vdsp im_vdsn
  let ix_len = 0
  let ix_len = length({$ix_v})
  if ix_len ne ix_n
    echo "Error: twotone: plot $curplot has no vector $ix_v of the time sweep's length"
    quit 1
  end
  let ix_ok = 0
  let ix_ok = vecmax(({$ix_v} ne {$ix_v}) or (abs({$ix_v}) gt 1e200)) eq 0
  if ix_ok = 0
    echo "Error: twotone: $ix_v holds a NaN or infinity"
    quit 1
  end
end

* uniform grid: the DFT weighs every point alike
let ix_t = time
let ix_dt = ix_t[1,ix_n-1] - ix_t[0,ix_n-2]
let ix_step = ix_dt[0]
let ix_ok = 0
let ix_ok = (ix_step gt 0) and (vecmax(abs(ix_dt - ix_step)) le ix_tol*ix_step)
if ix_ok = 0
  echo "Error: twotone: the time grid of plot $curplot is not uniform; linearize first"
  quit 1
end

* the simulator's own steps: the grid step throughout the window, so that linearize is one fixed
* interpolation; steps cut by the error control follow the signal and put interpolation products
* into the bins
if $?im_simplot = 0
  echo "Error: twotone: no variable im_simplot names the transient's own plot"
  quit 1
end
let ix_ts = 0
let ix_ts = {$im_simplot}.time
let ix_tn = length(ix_ts)
if ix_tn lt 2
  echo "Error: twotone: plot $im_simplot has no time sweep of two points or more"
  quit 1
end
let ix_tdt = ix_ts[1,ix_tn-1] - ix_ts[0,ix_tn-2]
* steps that the window's grid points are interpolated from
let ix_tsel = (ix_ts[1,ix_tn-1] gt im_tw0 - ix_step) and (ix_ts[0,ix_tn-2] lt im_tw1 - ix_step + ix_tol*ix_step)
let ix_ok = 0
let ix_ok = vecmax(ix_tsel*abs(ix_tdt - ix_step)) le ix_cyc_tol*ix_step
if ix_ok = 0
  let ix_tdt_min = vecmin(ix_tdt + (1 - ix_tsel)*ix_step)
  echo "Error: twotone: the simulator's steps in the window of plot $im_simplot are not all the grid step ($&ix_tdt_min s least)"
  quit 1
end

* tones, and the products 2 f1 - f2 and 2 f2 - f1
let ix_f3lo = 2*im_f1 - im_f2
let ix_f3hi = 2*im_f2 - im_f1
let ix_ok = 0
let ix_ok = (im_f1 gt 0) and (im_f2 gt im_f1) and (ix_f3lo gt 0)
if ix_ok = 0
  echo "Error: twotone: the tones need 0 < im_f1 < im_f2 < 2 im_f1"
  quit 1
end

* window: a whole number of steps, whole periods of the spacing and of all four frequencies
let ix_span = im_tw1 - im_tw0
let ix_steps = ix_span/ix_step
let ix_ok = 0
let ix_ok = (ix_steps ge 1) and (abs(ix_steps - floor(ix_steps + 0.5)) le ix_cyc_tol)
if ix_ok = 0
  echo "Error: twotone: the window im_tw0 to im_tw1 is no whole number of time steps"
  quit 1
end
foreach ix_v im_f2-im_f1 im_f1 im_f2 ix_f3lo ix_f3hi
  let ix_cycles = ix_span*({$ix_v})
  let ix_ok = 0
  let ix_ok = (ix_cycles ge 0.5) and (abs(ix_cycles - floor(ix_cycles + 0.5)) le ix_cyc_tol)
  if ix_ok = 0
    echo "Error: twotone: the window im_tw0 to im_tw1 holds no whole number of periods of $ix_v"
    quit 1
  end
end
let ix_ok = 0
let ix_ok = (im_tw0 ge ix_t[0] - ix_step/2) and (im_tw1 - ix_step le ix_t[ix_n-1] + ix_step/2)
if ix_ok = 0
  echo "Error: twotone: the window im_tw0 to im_tw1 does not lie inside the run of plot $curplot"
  quit 1
end
let ix_ok = 0
let ix_ok = 1/(ix_f3hi*ix_step) ge ix_ppc_min
if ix_ok = 0
  echo "Error: twotone: fewer than 20 time points a cycle of 2 im_f2 - im_f1"
  quit 1
end

* half-open window [tw0, tw1): a repeated end point would leak each tone into the other bins
let ix_win = (ix_t ge im_tw0 - ix_step/2) and (ix_t lt im_tw1 - ix_step/2)
let ix_count = mean(ix_win)*ix_n
let ix_ok = 0
let ix_ok = abs(ix_count - floor(ix_steps + 0.5)) lt 0.5
if ix_ok = 0
  echo "Error: twotone: the window holds $&ix_count points, not the $&ix_steps steps it spans"
  quit 1
end

* ---- DFT over the window: peak amplitude at each frequency ----
let ix_m = mean(ix_win)
let ix_w = 2*pi*im_f1
let ix_o1 = 2*sqrt(mean(ix_win*im_vout*cos(ix_w*ix_t))^2 + mean(ix_win*im_vout*sin(ix_w*ix_t))^2)/ix_m
let ix_i1 = 2*sqrt(mean(ix_win*im_vin*cos(ix_w*ix_t))^2 + mean(ix_win*im_vin*sin(ix_w*ix_t))^2)/ix_m
let ix_w = 2*pi*im_f2
let ix_o2 = 2*sqrt(mean(ix_win*im_vout*cos(ix_w*ix_t))^2 + mean(ix_win*im_vout*sin(ix_w*ix_t))^2)/ix_m
let ix_i2 = 2*sqrt(mean(ix_win*im_vin*cos(ix_w*ix_t))^2 + mean(ix_win*im_vin*sin(ix_w*ix_t))^2)/ix_m
let ix_w = 2*pi*ix_f3lo
let ix_olo = 2*sqrt(mean(ix_win*im_vout*cos(ix_w*ix_t))^2 + mean(ix_win*im_vout*sin(ix_w*ix_t))^2)/ix_m
let ix_w = 2*pi*ix_f3hi
let ix_ohi = 2*sqrt(mean(ix_win*im_vout*cos(ix_w*ix_t))^2 + mean(ix_win*im_vout*sin(ix_w*ix_t))^2)/ix_m

* both tones at the input, within 20 dB of each other
let ix_ok = 0
let ix_ok = (ix_i1 gt 1e-12) and (ix_i2 gt 1e-12) and (ix_i1 ge ix_tone_ratio*ix_i2) and (ix_i2 ge ix_tone_ratio*ix_i1)
if ix_ok = 0
  echo "Error: twotone: a tone is missing at the input in the window"
  quit 1
end

* ---- figures: dBV of peak differential volts; a dead output or no product reads -300 ----
let ix_pin = im_pin_dbm
let ix_vin = (20*log10(max(ix_i1, ix_floor)) + 20*log10(max(ix_i2, ix_floor)))/2
let ix_fund = (20*log10(max(ix_o1, ix_floor)) + 20*log10(max(ix_o2, ix_floor)))/2
let ix_lo = 20*log10(max(ix_olo, ix_floor))
let ix_hi = 20*log10(max(ix_ohi, ix_floor))
* the worse product, the larger one, sets the IIP3
let ix_im3 = max(ix_lo, ix_hi)
let ix_iip3 = ix_pin + (ix_fund - ix_im3)/2
let ix_vds = max(vecmax(im_vdsp), vecmax(im_vdsn))
let ix_ok = 0
let ix_ok = (ix_fund eq ix_fund) and (ix_im3 eq ix_im3) and (ix_iip3 eq ix_iip3) and (ix_vds eq ix_vds)
let ix_ok = ix_ok and (abs(ix_fund) + abs(ix_im3) + abs(ix_iip3) + abs(ix_vds) lt 1e200)
if ix_ok = 0
  echo "Error: twotone: a figure is a NaN or infinity"
  quit 1
end

echo "pin_dbm_$im_tag = $&ix_pin"
echo "vin_dbv_$im_tag = $&ix_vin"
echo "fund_dbv_$im_tag = $&ix_fund"
echo "im3_lo_dbv_$im_tag = $&ix_lo"
echo "im3_hi_dbv_$im_tag = $&ix_hi"
echo "im3_dbv_$im_tag = $&ix_im3"
echo "iip3_dbm_$im_tag = $&ix_iip3"
echo "vds_max_v_$im_tag = $&ix_vds"

* ---- across levels: slopes from the level before, the headline IIP3, the peak V_DS ----
if $?im_last_pin
  let ix_dp = ix_pin - ($im_last_pin)
  let ix_slope = (ix_im3 - ($im_last_im3))/ix_dp
  let ix_fslope = (ix_fund - ($im_last_fund))/ix_dp
  echo "im3_slope_$im_tag = $&ix_slope"
  echo "fund_slope_$im_tag = $&ix_fslope"
  let ix_vds = max(ix_vds, ($im_vds_peak))
end
if $?im_headline
  set im_headline_iip3 = "$&ix_iip3"
  unset im_headline
end
set im_last_pin = "$&ix_pin"
set im_last_im3 = "$&ix_im3"
set im_last_fund = "$&ix_fund"
set im_vds_peak = "$&ix_vds"
if $?im_final
  echo "iip3_dbm = $im_headline_iip3"
  echo "vds_max_v = $im_vds_peak"
  unset im_final im_headline_iip3 im_last_pin im_last_im3 im_last_fund im_vds_peak
end
.endc

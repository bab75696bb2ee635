*ng_script
* Tone transient measurement
.control

* constants: guard span, drift limit, current floor, grid and window tolerances
let tx_pre = 1u
let tx_edge = 100n
let tx_drift_max = 0.01
let tx_ifloor = 1m
let tx_tol = 1e-6
let tx_cyc_tol = 1e-3
let tx_ppc_min = 20

* ---- inputs ----
let tx_n = 0
let tx_n = length(time)
if tx_n lt 2
  echo "Error: tranmeas: plot $curplot has no time sweep of two points or more"
  quit 1
end
foreach tx_v tm_fin tm_ton tm_tw0 tm_tw1
  let tx_len = 0
  let tx_len = length({$tx_v})
  let tx_ok = 0
  let tx_ok = (tx_len eq 1) and ({$tx_v} eq {$tx_v}) and (abs({$tx_v}) lt 1e200)
  if tx_ok = 0
    echo "Error: tranmeas: $tx_v is not a finite number in plot $curplot"
    quit 1
  end
end
foreach tx_v tm_vin tm_vout tm_vdd tm_idd tm_vdsp tm_vdsn
  let tx_len = 0
  let tx_len = length({$tx_v})
  if tx_len ne tx_n
    echo "Error: tranmeas: plot $curplot has no vector $tx_v of the time sweep's length"
    quit 1
  end
  let tx_ok = 0
  let tx_ok = vecmax(({$tx_v} ne {$tx_v}) or (abs({$tx_v}) gt 1e200)) eq 0
  if tx_ok = 0
    echo "Error: tranmeas: $tx_v holds a NaN or infinity"
    quit 1
  end
end

* uniform grid: the DFT and the means weigh every point alike
let tx_t = time
let tx_dt = tx_t[1,tx_n-1] - tx_t[0,tx_n-2]
let tx_step = tx_dt[0]
let tx_ok = 0
let tx_ok = (tx_step gt 0) and (vecmax(abs(tx_dt - tx_step)) le tx_tol*tx_step)
if tx_ok = 0
  echo "Error: tranmeas: the time grid of plot $curplot is not uniform; linearize first"
  quit 1
end

* window: whole cycles after the tone starts, inside the run, sampled finely enough
let tx_cycles = (tm_tw1 - tm_tw0)*tm_fin
let tx_ok = 0
let tx_ok = (tm_fin gt 0) and (tx_cycles ge 1) and (abs(tx_cycles - floor(tx_cycles + 0.5)) le tx_cyc_tol)
if tx_ok = 0
  echo "Error: tranmeas: the window tm_tw0 to tm_tw1 holds no whole number of tone cycles"
  quit 1
end
let tx_ok = 0
let tx_ok = (tm_tw0 ge tm_ton) and (tx_t[0] le tm_ton - tx_pre + tx_step/2) and (tx_t[tx_n-1] ge tm_tw1 - tx_step/2)
if tx_ok = 0
  echo "Error: tranmeas: plot $curplot does not run from 1 us before tm_ton to tm_tw1, or tm_tw0 precedes tm_ton"
  quit 1
end
let tx_ok = 0
let tx_ok = 1/(tm_fin*tx_step) ge tx_ppc_min
if tx_ok = 0
  echo "Error: tranmeas: fewer than 20 time points a tone cycle"
  quit 1
end

* ---- bias settled before the tone ----
let tx_early = (tx_t ge tm_ton - tx_pre) and (tx_t le tm_ton - tx_pre + tx_edge)
let tx_late = (tx_t ge tm_ton - tx_edge) and (tx_t le tm_ton)
let tx_win = (tx_t ge tm_tw0) and (tx_t le tm_tw1)
let tx_tone = tx_t ge tm_ton
let tx_idd_early = mean(tx_early*tm_idd)/mean(tx_early)
let tx_idd_late = mean(tx_late*tm_idd)/mean(tx_late)
let tx_idd_win = mean(tx_win*tm_idd)/mean(tx_win)
let tx_drift = abs(tx_idd_late - tx_idd_early)/max(abs(tx_idd_late), tx_ifloor)
let tx_ok = 0
let tx_ok = tx_drift lt tx_drift_max
if tx_ok = 0
  echo "Error: tranmeas: bias still moving before the tone, supply current drift $&tx_drift"
  quit 1
end

* ---- DFT at tm_fin over the window's whole cycles ----
let tx_w = 2*pi*tm_fin
let tx_ai = 2*sqrt(mean(tx_win*tm_vin*cos(tx_w*tx_t))^2 + mean(tx_win*tm_vin*sin(tx_w*tx_t))^2)/mean(tx_win)
let tx_ao = 2*sqrt(mean(tx_win*tm_vout*cos(tx_w*tx_t))^2 + mean(tx_win*tm_vout*sin(tx_w*tx_t))^2)/mean(tx_win)
let tx_ok = 0
let tx_ok = tx_ai gt 1e-12
if tx_ok = 0
  echo "Error: tranmeas: no tone at the input in the window"
  quit 1
end
* a dead output reads -300 dB, a figure, not a void run
let tx_ratio = max(tx_ao/tx_ai, 1e-15)

* ---- figures ----
let vin_pk_v = tx_ai
let gain_db = 20*log10(tx_ratio)
let power_mw = 1e3*mean(tx_win*tm_vdd*tm_idd)/mean(tx_win)
let vds_max_v = max(vecmax(tx_tone*tm_vdsp + (tx_tone - 1)*1e3), vecmax(tx_tone*tm_vdsn + (tx_tone - 1)*1e3))
* tone share against the pre-tone current, or against 1 mA when that is smaller
if abs(tx_idd_late) ge tx_ifloor
  let idd_tone_pct = 100*(tx_idd_win/tx_idd_late - 1)
else
  let idd_tone_pct = 100*(tx_idd_win - tx_idd_late)/tx_ifloor
end
let tx_ok = 0
let tx_ok = (gain_db eq gain_db) and (power_mw eq power_mw) and (vds_max_v eq vds_max_v) and (idd_tone_pct eq idd_tone_pct)
let tx_ok = tx_ok and (abs(power_mw) + abs(vds_max_v) + abs(idd_tone_pct) lt 1e200)
if tx_ok = 0
  echo "Error: tranmeas: a figure is a NaN or infinity"
  quit 1
end

echo "vin_pk_v = $&vin_pk_v"
echo "gain_db = $&gain_db"
echo "power_mw = $&power_mw"
echo "vds_max_v = $&vds_max_v"
echo "idd_tone_pct = $&idd_tone_pct"
.endc

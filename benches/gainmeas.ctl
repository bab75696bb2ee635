*ng_script
* Gain change measurement
.control

* ---- inputs ----
let gx_n = 0
let gx_n = length(time)
if gx_n lt 2
  echo "Error: gainmeas: plot $curplot has no time sweep of two points or more"
  quit 1
end
set gx_run = $curplot
foreach gx_v gm_fin gm_edge
  let gx_len = 0
  let gx_len = length({$gx_v})
  let gx_ok = 0
  let gx_ok = (gx_len eq 1) and ({$gx_v} eq {$gx_v}) and (abs({$gx_v}) lt 1e200)
  if gx_ok = 0
    echo "Error: gainmeas: $gx_v is not a finite number in plot $gx_run"
    quit 1
  end
end
if $?gm_devices = 0
  echo "Error: gainmeas: set gm_devices to the list of devices"
  quit 1
end
set gx_list = ( gm_vout )
let gx_count = 0
foreach gx_dev $gm_devices
  set gx_list = ( $gx_list gm_vgs_{$gx_dev} gm_vds_{$gx_dev} gm_vgd_{$gx_dev} )
  let gx_count = gx_count + 1
end
if gx_count = 0
  echo "Error: gainmeas: gm_devices names no device"
  quit 1
end
foreach gx_v $gx_list
  let gx_len = 0
  let gx_len = length({$gx_v})
  if gx_len ne gx_n
    echo "Error: gainmeas: plot $gx_run has no vector $gx_v of the time sweep's length"
    quit 1
  end
  let gx_ok = 0
  let gx_ok = vecmax(({$gx_v} ne {$gx_v}) or (abs({$gx_v}) gt 1e200)) eq 0
  if gx_ok = 0
    echo "Error: gainmeas: $gx_v holds a NaN or infinity"
    quit 1
  end
end
let gx_ok = 0
let gx_ok = (gm_fin gt 0) and (gm_edge gt time[0]) and (gm_edge lt time[gx_n-1])
if gx_ok = 0
  echo "Error: gainmeas: gm_fin is not positive, or gm_edge lies outside the run"
  quit 1
end

* ---- peak magnitudes over the run, by device and kind; the largest ----
let vmax_v = -1
foreach gx_dev $gm_devices
  foreach gx_kind vgs vds vgd
    let gx_pk = vecmax(abs(gm_{$gx_kind}_{$gx_dev}))
    let {$gx_kind}_{$gx_dev}_v = gx_pk
    if gx_pk gt vmax_v
      let vmax_v = gx_pk
      set gx_worst = "$gx_kind of $gx_dev"
    end
  end
end

* ---- envelope on the transient's uniform grid, in a plot of its own ----
let gx_fin = gm_fin
let gx_edge = gm_edge
linearize gm_vout
set gx_lin = $curplot
let gx_t = time
let gx_n = length(gx_t)
let gx_dt = gx_t[1,gx_n-1] - gx_t[0,gx_n-2]
let gx_step = gx_dt[0]
let gx_fin = {$gx_run}.gx_fin
let gx_edge = {$gx_run}.gx_edge
let gx_ok = 0
let gx_ok = (gx_step gt 0) and (vecmax(abs(gx_dt - gx_step)) le 1e-6*gx_step)
if gx_ok = 0
  echo "Error: gainmeas: the linearized grid of plot $gx_run is not uniform"
  quit 1
end
let gx_ok = 0
let gx_ok = 1/(gx_fin*gx_step) ge 20
if gx_ok = 0
  echo "Error: gainmeas: fewer than 20 time points a tone cycle"
  quit 1
end
* whole points a cycle: a window short of a cycle by a part e leaves a ripple of about e
let gx_m = floor(1/(gx_fin*gx_step) + 0.5)
let gx_ok = 0
let gx_ok = abs(1/(gx_fin*gx_step) - gx_m) le 1e-3*gx_m
if gx_ok = 0
  echo "Error: gainmeas: the step does not divide a tone cycle into whole points"
  quit 1
end
* amplitude of the tone over the cycle that ends at each point, from running sums of I and Q
let gx_w = 2*pi*gx_fin
let gx_k = vector(gx_n) + 1
let gx_ci = avg(gm_vout*cos(gx_w*gx_t))*gx_k
let gx_cq = avg(gm_vout*sin(gx_w*gx_t))*gx_k
let gx_si = gx_ci[gx_m,gx_n-1] - gx_ci[0,gx_n-1-gx_m]
let gx_sq = gx_cq[gx_m,gx_n-1] - gx_cq[0,gx_n-1-gx_m]
let gx_te = gx_t[gx_m,gx_n-1]
let gx_env = 2*sqrt(gx_si^2 + gx_sq^2)/gx_m
let gx_db = 20*log10(max(gx_env, 1e-12))
let gx_ne = length(gx_te)
let gx_tend = gx_te[gx_ne-1]

* ---- settling ----
* constants: settle band; spans before the edge and at the run's end, their flatness; a dead output
let gx_band_db = 0.5
let gx_pre = 20n
let gx_final = 20n
let gx_flat_db = 0.1
let gx_dead_db = -120
let gx_ok = 0
let gx_ok = (gx_te[0] le gx_edge - gx_pre) and (gx_tend - gx_final gt gx_edge)
if gx_ok = 0
  echo "Error: gainmeas: the run holds less than a cycle and 20 ns of tone before the edge, or 20 ns after it"
  quit 1
end
* the spans: cycles that end before the edge (not on it), and at the run's end
let gx_before = (gx_te ge gx_edge - gx_pre) and (gx_te lt gx_edge - gx_step/2)
let gx_last = gx_te ge gx_tend - gx_final
let gx_db_before = mean(gx_before*gx_db)/mean(gx_before)
let gx_db_final = mean(gx_last*gx_db)/mean(gx_last)
let gx_spread_before = vecmax(gx_before*gx_db - (1 - gx_before)*1e3) + vecmax(-gx_before*gx_db - (1 - gx_before)*1e3)
let gx_spread_final = vecmax(gx_last*gx_db - (1 - gx_last)*1e3) + vecmax(-gx_last*gx_db - (1 - gx_last)*1e3)
let gx_ok = 0
let gx_ok = (gx_db_before gt gx_dead_db) and (gx_db_final gt gx_dead_db)
if gx_ok = 0
  echo "Error: gainmeas: no tone at the output before the edge or at the run's end"
  quit 1
end
if gx_spread_before gt gx_flat_db
  echo "Error: gainmeas: the envelope moves by $&gx_spread_before dB in the 20 ns before the edge"
  quit 1
end
if gx_spread_final gt gx_flat_db
  echo "Error: gainmeas: the envelope still moves by $&gx_spread_final dB in the run's last 20 ns"
  quit 1
end
* the last point after the edge outside the band about the final value
let gx_out = (gx_te gt gx_edge) and (abs(gx_db - gx_db_final) gt gx_band_db)
let settle_ns = 0
if vecmax(gx_out) gt 0
  let settle_ns = 1e9*(gx_te[vecmax(gx_out*vector(gx_ne))] - gx_edge)
end
let gx_step_db = gx_db_final - gx_db_before
setplot $gx_run

* ---- figures ----
let gx_a = {$gx_lin}.gx_db_before
let gx_b = {$gx_lin}.gx_db_final
echo "gainmeas: output envelope $&gx_a dB before the edge, $&gx_b dB at the end"
echo "gainmeas: largest voltage: $gx_worst"
let settle_ns = {$gx_lin}.settle_ns
let change_db = {$gx_lin}.gx_step_db
echo "settle_ns = $&settle_ns"
echo "change_db = $&change_db"
foreach gx_dev $gm_devices
  foreach gx_kind vgs vds vgd
    let gx_pk = {$gx_kind}_{$gx_dev}_v
    echo "{$gx_kind}_{$gx_dev}_v = $&gx_pk"
  end
end
echo "vmax_v = $&vmax_v"
.endc

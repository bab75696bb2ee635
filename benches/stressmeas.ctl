*ng_script
* Device voltage stress
.control

* ---- inputs ----
let sx_n = 0
let sx_n = length(time)
if sx_n lt 2
  echo "Error: stressmeas: plot $curplot has no time sweep of two points or more"
  quit 1
end
let sx_len = 0
let sx_len = length(st_t0)
let sx_ok = 0
let sx_ok = (sx_len eq 1) and (st_t0 ge 0) and (st_t0 lt time[sx_n-1])
if sx_ok = 0
  echo "Error: stressmeas: st_t0 is not a time within the run in plot $curplot"
  quit 1
end
if $?st_devices = 0
  echo "Error: stressmeas: set st_devices to the list of bias devices"
  quit 1
end
let sx_in = time ge st_t0

* Peak magnitude of vector NAME within the window, in sx_peak; a missing or garbled vector stops.
let sx_names = 0
set sx_list = ( st_vdsp st_vdsn )
foreach sx_dev $st_devices
  set sx_list = ( $sx_list st_vgs_{$sx_dev} st_vds_{$sx_dev} )
  let sx_names = sx_names + 1
end
if sx_names = 0
  echo "Error: stressmeas: st_devices names no device"
  quit 1
end
foreach sx_vec $sx_list
  let sx_len = 0
  let sx_len = length({$sx_vec})
  if sx_len ne sx_n
    echo "Error: stressmeas: plot $curplot has no vector $sx_vec of the time sweep's length"
    quit 1
  end
  let sx_ok = 0
  let sx_ok = vecmax(({$sx_vec} ne {$sx_vec}) or (abs({$sx_vec}) gt 1e200)) eq 0
  if sx_ok = 0
    echo "Error: stressmeas: $sx_vec holds a NaN or infinity"
    quit 1
  end
end

* ---- pair ----
let vds_pair_max_v = vecmax(sx_in*abs(st_vdsp))
let sx_n_side = vecmax(sx_in*abs(st_vdsn))
if sx_n_side gt vds_pair_max_v
  let vds_pair_max_v = sx_n_side
end

* ---- bias devices: the largest of each, and the worst ----
let bias_vgs_max_v = -1
let bias_vds_max_v = -1
foreach sx_dev $st_devices
  let sx_vgs = vecmax(sx_in*abs(st_vgs_{$sx_dev}))
  let sx_vds = vecmax(sx_in*abs(st_vds_{$sx_dev}))
  echo "stressmeas: $sx_dev |V_GS| $&sx_vgs V, |V_DS| $&sx_vds V"
  if sx_vgs gt bias_vgs_max_v
    let bias_vgs_max_v = sx_vgs
    set sx_worst_vgs = $sx_dev
  end
  if sx_vds gt bias_vds_max_v
    let bias_vds_max_v = sx_vds
    set sx_worst_vds = $sx_dev
  end
end

* ---- figures ----
echo "stressmeas: largest |V_GS| in $sx_worst_vgs, largest |V_DS| in $sx_worst_vds"
echo "vds_pair_max_v = $&vds_pair_max_v"
echo "bias_vgs_max_v = $&bias_vgs_max_v"
echo "bias_vds_max_v = $&bias_vds_max_v"
.endc

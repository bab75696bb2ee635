*ng_script
* Supply current with EN low
.control

* constants: final window, DREP's settled level, the span after EN falls that the run must cover, the
* current before EN falls that shows a running bias
let ox_win = 2u
let ox_vset = 10m
let ox_after = 10u
let ox_ion = 1m

* ---- inputs ----
let ox_n = 0
let ox_n = length(time)
if ox_n lt 3
  echo "Error: offmeas: plot $curplot has no time sweep of three points or more"
  quit 1
end
foreach ox_v om_idd om_vdrep om_voutp om_voutn
  let ox_len = 0
  let ox_len = length({$ox_v})
  if ox_len ne ox_n
    echo "Error: offmeas: plot $curplot has no vector $ox_v of the time sweep's length"
    quit 1
  end
  let ox_ok = 0
  let ox_ok = vecmax(({$ox_v} ne {$ox_v}) or (abs({$ox_v}) gt 1e200)) eq 0
  if ox_ok = 0
    echo "Error: offmeas: $ox_v holds a NaN or infinity"
    quit 1
  end
end
let ox_len = 0
let ox_len = length(om_ten)
let ox_ok = 0
let ox_ok = (ox_len eq 1) and (om_ten gt 0) and (om_ten lt 1e200)
if ox_ok = 0
  echo "Error: offmeas: om_ten is not a time after zero in plot $curplot"
  quit 1
end

* ---- times: a microsecond on before EN falls, and the final window well after it ----
let ox_t = time
let ox_t1 = ox_t[ox_n-1]
let ox_t0 = ox_t1 - ox_win
let ox_ok = 0
let ox_ok = (ox_t1 ge om_ten + ox_after) and (ox_t[0] le om_ten - 1u)
if ox_ok = 0
  echo "Error: offmeas: the run does not cover 1 us before EN falls and 10 us after it"
  quit 1
end
let ox_dt = ox_t[1,ox_n-1] - ox_t[0,ox_n-2]
let ox_mid = (om_idd[1,ox_n-1] + om_idd[0,ox_n-2])/2
let ox_on = (ox_t[0,ox_n-2] ge om_ten - 1u) and (ox_t[1,ox_n-1] le om_ten)
let ox_fin = ox_t[0,ox_n-2] ge ox_t0
let ox_ok = 0
let ox_ok = (vecmax(ox_on) gt 0) and (vecmax(ox_fin) gt 0)
if ox_ok = 0
  echo "Error: offmeas: no time step in the microsecond before EN falls or in the final window"
  quit 1
end

* ---- judged before any figure: the bias ran, and DREP has settled low ----
let ox_idd_on = mean(ox_on*ox_dt*ox_mid)/mean(ox_on*ox_dt)
let ox_ok = 0
let ox_ok = ox_idd_on ge ox_ion
if ox_ok = 0
  echo "Error: offmeas: the supply current before EN falls is under 1 mA: the bias never ran"
  quit 1
end
let ox_high = (ox_t ge ox_t0)*(abs(om_vdrep) gt ox_vset)
let ox_ok = 0
let ox_ok = vecmax(ox_high) eq 0
if ox_ok = 0
  echo "Error: offmeas: DREP is not within 10 mV of VSS in the final window"
  quit 1
end

* ---- DREP's fall: the last time it stands above 10 mV ----
let ox_above = (ox_t ge om_ten)*(abs(om_vdrep) gt ox_vset)
let ox_tfall = om_ten
if vecmax(ox_above) gt 0
  let ox_tfall = vecmax(ox_above*ox_t)
end

* ---- figures ----
let idd_ua = 1e6*mean(ox_fin*ox_dt*ox_mid)/mean(ox_fin*ox_dt)
let idd_on_ma = 1e3*ox_idd_on
let vdrep_v = om_vdrep[ox_n-1]
let rfout_off_v = (om_voutp[ox_n-1] + om_voutn[ox_n-1])/2
let drep_fall_us = 1e6*(ox_tfall - om_ten)
echo "idd_ua = $&idd_ua"
echo "idd_on_ma = $&idd_on_ma"
echo "vdrep_v = $&vdrep_v"
echo "rfout_off_v = $&rfout_off_v"
echo "drep_fall_us = $&drep_fall_us"
.endc

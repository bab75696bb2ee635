initio-lna startup: bias start-up after a supply ramp
* settle_us: time from the end of the ramp until the supply current stays within 2 % of its
* final value; idd_ma: that final value, the mean of the last 10 us of a run 60 us past the
* ramp, so the 2 % band is judged over 50 us beyond the 10 us limit. No tone.

.include $ROOT/spice/lna.spice

* ramp and run length
.param tramp=1u
.param tobs=60u
.param tstop={tramp+tobs}

* supply ramp
VSUP VDD 0 PWL(0 0 {tramp} {vdd})

* real 50 ohm sources, no tone
RSP RFIN_P 0 50
RSN RFIN_N 0 50

XLNA VDD 0 RFIN_P RFIN_N RFOUT_P RFOUT_N lna

* mixer load
CLP RFOUT_P 0 150f
CLN RFOUT_N 0 150f

* the ramp's end as a node voltage, read by the measures
VTR TR 0 {tramp}

.tran 5n {tstop} 0 50n

.control
set num_threads=1
save i(vsup) v(tr)
echo "startup: transient"
run
let idd = -i(vsup)
let t = time

* sentinels: a failed measure keeps its old value
let ifin = -1
let tlast = -1

* final value
let tend = t[length(t)-1]
let tfin0 = tend - 10u
meas tran ifin avg idd from=$&tfin0 to=$&tend

* last exit from the 2 % band
let err = abs(idd/ifin - 1)
meas tran tlast when err=0.02 cross=last
let tr0 = v(tr)[0]
if ifin <= 0 or tlast < 0
  echo "error: a measure failed, the run is void"
  quit 1
end

* settle time from the ramp's end
let settle = tlast - tr0
if settle < 0
  let settle = 0
end
let settle_us = settle*1e6
let idd_ma = ifin*1e3
echo "startup: done"
echo "settle_us = $&settle_us"
echo "idd_ma = $&idd_ma"
.endc

.end

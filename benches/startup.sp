initio-lna startup: bias start-up after a supply ramp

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
echo "startup: measure"

* inputs of startmeas.ctl
let sm_idd = -i(vsup)
let sm_tramp = v(tr)[0]
source $ROOT/benches/startmeas.ctl
.endc

.end

initio-lna startup: bias start-up after a supply ramp

.include $ROOT/benches/lna_fixture.spice

* ramp and run length
.param tramp=1u
.param tobs=60u
.param tstop={tramp+tobs}

* the source resistors to ground, no tone
VSRCP SRCP 0 0
VSRCN SRCN 0 0

* the ramp's end as a node voltage, read by the measures
VTR TR 0 {tramp}

.tran 5n {tstop} 0 50n

.control
set num_threads=1
save i(vsup) v(tr)
echo "startup: transient"
run
* log the run time and step count
rusage time tranpoints
echo "startup: measure"

* inputs of startmeas.ctl
let sm_idd = -i(vsup)
let sm_tramp = v(tr)[0]
source $ROOT/benches/startmeas.ctl
.endc

.end

LNA supply current, settled after a supply ramp

.include $ROOT/benches/lna_fixture.spice

* ramp and run length
.param tramp=1u
.param tstop=5u

* the source resistors to ground, no tone
VSRCP SRCP 0 0
VSRCN SRCN 0 0

* the ramp's end as a node voltage, read by the measure
VTR TR 0 {tramp}

.tran 5n {tstop} 0 20n

.control
set num_threads=1
save i(vsup) v(tr)
echo "idd: transient"
run
* log the run time and step count
rusage time tranpoints

* inputs of iddmeas.ctl
let im_idd = -i(vsup)
let im_tramp = v(tr)[0]
source $ROOT/benches/iddmeas.ctl
.endc

.end

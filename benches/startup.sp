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
save i(vsup) v(tr) @m.xlna.xbufp.xm2.msky130_fd_pr__nfet_01v8[id] @m.xlna.xbufn.xm2.msky130_fd_pr__nfet_01v8[id]
echo "startup: transient"
run
* log the run time and step count
rusage time tranpoints
echo "startup: measure"

* inputs of startmeas.ctl
let sm_idd = -i(vsup)
let sm_tramp = v(tr)[0]
* the follower sinks' drain current, mean of the two sides
let sm_isink = (@m.xlna.xbufp.xm2.msky130_fd_pr__nfet_01v8[id] + @m.xlna.xbufn.xm2.msky130_fd_pr__nfet_01v8[id])/2
source $ROOT/benches/startmeas.ctl
.endc

.end

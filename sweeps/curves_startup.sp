LNA datasheet curve: supply current through the supply ramp

.include $ROOT/benches/lna_fixture.spice

* ramp and run length: startmeas.ctl needs 10 us after the ramp
.param tramp=1u
.param tobs=20u
.param tstop={tramp+tobs}

* the source resistors to ground, no tone
VSRCP SRCP 0 0
VSRCN SRCN 0 0

* the ramp's end as a node voltage, read by the measures
VTR TR 0 {tramp}

.tran 5n {tstop} 0 50n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsup) v(vdd) v(tr) @m.xlna.xbufp.xm2.msky130_fd_pr__nfet_01v8[id] @m.xlna.xbufn.xm2.msky130_fd_pr__nfet_01v8[id]
run
* log the run time and step count
rusage time tranpoints

* settling time and final current, as benches/startup.sp measures them
let sm_idd = -i(vsup)
let sm_tramp = v(tr)[0]
let sm_isink = (@m.xlna.xbufp.xm2.msky130_fd_pr__nfet_01v8[id] + @m.xlna.xbufn.xm2.msky130_fd_pr__nfet_01v8[id])/2
source $ROOT/benches/startmeas.ctl

* the curve: supply current in mA and supply voltage against time
let idd_ma_t = 1000 * sm_idd
let vdd_v = v(vdd)
let points = length(time)
echo "points = $&points"
wrdata curves_startup.txt idd_ma_t vdd_v
.endc

.end

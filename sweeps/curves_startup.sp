LNA datasheet curve: supply current through the supply ramp

.include $ROOT/spice/lna.spice

* ramp and run length: startmeas.ctl needs 10 us after the ramp
.param tramp=1u
.param tobs=20u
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
set wr_singlescale
set wr_vecnames
save i(vsup) v(vdd) v(tr)
run

* settling time and final current, as benches/startup.sp measures them
let sm_idd = -i(vsup)
let sm_tramp = v(tr)[0]
source $ROOT/benches/startmeas.ctl

* the curve: supply current in mA and supply voltage against time
let idd_ma_t = 1000 * sm_idd
let vdd_v = v(vdd)
let points = length(time)
echo "points = $&points"
wrdata curves_startup.txt idd_ma_t vdd_v
.endc

.end

LNA supply current, settled after a supply ramp

.include $ROOT/spice/lna.spice

* ramp and run length
.param tramp=1u
.param tstop=5u

* supply ramp
VSUP VDD 0 PWL(0 0 {tramp} {vdd})

* real 50 ohm sources, no tone
RSP RFIN_P 0 50
RSN RFIN_N 0 50

XLNA VDD 0 RFIN_P RFIN_N RFOUT_P RFOUT_N lna

* mixer load
CLP RFOUT_P 0 150f
CLN RFOUT_N 0 150f

* the ramp's end as a node voltage, read by the measure
VTR TR 0 {tramp}

.tran 5n {tstop} 0 20n

.control
set num_threads=1
save i(vsup) v(tr)
echo "idd: transient"
run

* inputs of iddmeas.ctl
let im_idd = -i(vsup)
let im_tramp = v(tr)[0]
source $ROOT/benches/iddmeas.ctl
.endc

.end

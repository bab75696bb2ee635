initio-lna off: supply current with EN low

.include $ROOT/benches/lna_fixture.spice

* the supply ramps with EN high and the bias settles (1.3 us after a 1 us ramp at most, ss_hot); EN
* falls at ten, and offmeas.ctl reads the current over the run's last 2 us
.param tramp=1u
.param ten=4u tstop={ten+20u}
.param en=1 en_at={ten} en_to=0

* the source resistors to ground, no tone
VSRCP SRCP 0 0
VSRCN SRCN 0 0

* EN's fall as a node voltage, read by the measure
VTEN TEN 0 {ten}

* Gear: the trapezoidal rule at this step left an error of about 1.5 uA in the current of the
* LNA's supply source after EN fell, of either sign with the step (doc/design-notes.md)
.options method=gear
.tran 5n {tstop} 0 200n

.control
set num_threads=1
save i(vidd) v(ten) v(xlna.drep) v(rfout_p) v(rfout_n)
echo "off: transient"
run
* log the run time and step count
rusage time tranpoints
echo "off: measure"

* inputs of offmeas.ctl: the LNA's own supply current, without the mode pins' drivers
let om_idd = i(vidd)
let om_vdrep = v(xlna.drep)
let om_voutp = v(rfout_p)
let om_voutn = v(rfout_n)
let om_ten = v(ten)[0]
source $ROOT/benches/offmeas.ctl
.endc

.end

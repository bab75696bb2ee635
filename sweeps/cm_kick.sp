Common-mode kick: the output sum must ring down

.include $ROOT/benches/lna_fixture.spice

* supply at vdd from the operating point, terminated inputs
.param ramp=0
VSRCP SRCP 0 0
VSRCN SRCN 0 0

* equal 100 uA, 100 ps kicks into both drains at 10 ns
Ikp 0 xlna.dp PULSE(0 100u 10n 20p 20p 60p 1)
Ikn 0 xlna.dn PULSE(0 100u 10n 20p 20p 60p 1)

.tran 2p 30n 0 2p

.control
set num_threads=1
save v(rfout_p) v(rfout_n)
run
* log the run time and step count
rusage time tranpoints
let sum = (v(rfout_p) + v(rfout_n))/2
meas tran base avg sum from=5n to=9.9n
let dev = abs(sum - base)
meas tran early max dev from=10n to=12n
meas tran late max dev from=25n to=30n
let cm_decay = late / early
let early_mv = 1000 * early
echo "cm_early_mv = $&early_mv"
echo "cm_decay_ratio = $&cm_decay"
.endc
.end

Common-mode kick: the output sum must ring down

.include $ROOT/spice/lna.spice

* supply, LNA, terminated inputs and mixer load
Vdd VDD 0 {vdd}
XLNA VDD 0 RFIN_P RFIN_N RFOUT_P RFOUT_N lna
Rsp RFIN_P 0 50
Rsn RFIN_N 0 50
Clp RFOUT_P 0 150f
Cln RFOUT_N 0 150f

* equal 100 uA, 100 ps kicks into both drains at 10 ns
Ikp 0 xlna.dp PULSE(0 100u 10n 20p 20p 60p 1)
Ikn 0 xlna.dn PULSE(0 100u 10n 20p 20p 60p 1)

.tran 2p 30n 0 2p

.control
set num_threads=1
save v(rfout_p) v(rfout_n)
run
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

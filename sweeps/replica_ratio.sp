Pair current against N times the replica current

.include $ROOT/spice/lna.spice

* supply ramp, LNA, terminated inputs and mixer load
Vdd VDD 0 PWL(0 0 1u {vdd})
XLNA VDD 0 RFIN_P RFIN_N RFOUT_P RFOUT_N lna
Rsp RFIN_P 0 50
Rsn RFIN_N 0 50
Clp RFOUT_P 0 150f
Cln RFOUT_N 0 150f

.tran 10n 6u

.control
set num_threads=1
* currents from a transient, since a self-biased loop may sit anywhere after a failed op
save @m.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xlna.xcore.xmr.msky130_fd_pr__nfet_01v8[id]
run
meas tran ipair avg @m.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[id] from=5u to=6u
meas tran irep avg @m.xlna.xcore.xmr.msky130_fd_pr__nfet_01v8[id] from=5u to=6u
* the replica has 16 of the pair's 104 fingers
let ratio = ipair / (6.5 * irep)
let ipair_ma = 1000 * ipair
let irep_ua = 1e6 * irep
echo "ipair_ma = $&ipair_ma"
echo "irep_ua = $&irep_ua"
echo "pair_ratio = $&ratio"
.endc
.end

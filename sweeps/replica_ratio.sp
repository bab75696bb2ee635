Pair current against N times the replica current

.include $ROOT/benches/lna_fixture.spice

* a 1 us supply ramp, terminated inputs
.param tramp=1u
VSRCP SRCP 0 0
VSRCN SRCN 0 0

.tran 10n 6u

.control
set num_threads=1
* currents from a transient, since a self-biased loop may sit anywhere after a failed op
save @m.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xlna.xcore.xmr.msky130_fd_pr__nfet_01v8[id]
run
* log the run time and step count
rusage time tranpoints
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

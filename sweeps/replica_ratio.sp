Pair current against N times the replica current

.include $ROOT/benches/lna_fixture.spice

* a 1 us supply ramp, terminated inputs
.param tramp=1u
VSRCP SRCP 0 0
VSRCN SRCN 0 0

.tran 10n 6u

.control
set num_threads=1
* currents from a transient, since a self-biased loop may sit anywhere after a failed op; the pair's
* side P is four groups and the replica two halves
save @m.xlna.xcore.xm1a.msky130_fd_pr__nfet_01v8[id] @m.xlna.xcore.xm1b.msky130_fd_pr__nfet_01v8[id]
save @m.xlna.xcore.xm1c.msky130_fd_pr__nfet_01v8[id] @m.xlna.xcore.xm1d.msky130_fd_pr__nfet_01v8[id]
save @m.xlna.xcore.xmra.msky130_fd_pr__nfet_01v8[id] @m.xlna.xcore.xmrb.msky130_fd_pr__nfet_01v8[id]
run
* log the run time and step count
rusage time tranpoints
let idp = @m.xlna.xcore.xm1a.msky130_fd_pr__nfet_01v8[id] + @m.xlna.xcore.xm1b.msky130_fd_pr__nfet_01v8[id]
let idp = idp + @m.xlna.xcore.xm1c.msky130_fd_pr__nfet_01v8[id] + @m.xlna.xcore.xm1d.msky130_fd_pr__nfet_01v8[id]
let idr = @m.xlna.xcore.xmra.msky130_fd_pr__nfet_01v8[id] + @m.xlna.xcore.xmrb.msky130_fd_pr__nfet_01v8[id]
meas tran ipair avg idp from=5u to=6u
meas tran irep avg idr from=5u to=6u
* the replica has 16 of the pair's 104 fingers
let ratio = ipair / (6.5 * irep)
let ipair_ma = 1000 * ipair
let irep_ua = 1e6 * irep
echo "ipair_ma = $&ipair_ma"
echo "irep_ua = $&irep_ua"
echo "pair_ratio = $&ratio"
.endc
.end

Supply current, run ending 0.5 us after the ramp
* The final microsecond starts inside the ramp.
.param tramp=1u tstop=1.5u
VSUP VDD 0 PWL(0 0 {tramp} 1.8)
ILOAD VDD 0 PWL(0 0 1u 5m)
VTR TR 0 {tramp}
.tran 5n {tstop} 0 20n
.control
save i(vsup) v(tr)
run
let im_idd = -i(vsup)
let im_tramp = v(tr)[0]
source $ROOT/benches/iddmeas.ctl
.endc
.end

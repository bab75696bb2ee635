Garbled: the current left under its old name, no sm_idd
.param tramp=1u tstop=61u
VSUP VDD 0 PWL(0 0 {tramp} 1.8)
ILOAD VDD 0 PWL(0 0 1.5u 7m 3.5u 5m)
VTR TR 0 {tramp}
.tran 5n {tstop} 0 50n
.control
save i(vsup) v(tr)
run
let idd = -i(vsup)
let sm_isink = -i(vsup)/5
let sm_tramp = v(tr)[0]
source $ROOT/benches/startmeas.ctl
.endc
.end

Garbled: a current that never settles
.param tramp=1u tstop=61u
VSUP VDD 0 PWL(0 0 {tramp} 1.8)
* 5 mA with a 5 % ripple at 1 MHz to the end of the run
ILOAD VDD 0 SIN(5m 0.25m 1meg 0 0 0)
VTR TR 0 {tramp}
.tran 5n {tstop} 0 50n
.control
save i(vsup) v(tr)
run
let sm_idd = -i(vsup)
let sm_isink = -i(vsup)/5
let sm_tramp = v(tr)[0]
source $ROOT/benches/startmeas.ctl
.endc
.end

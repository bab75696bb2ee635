Start-up: a reference that never starts
* 20 nA after a 1 us ramp, drifting down to 12 nA at 81 us. The band's 20 uA floor holds it, so it
* never leaves the band: settle_us = 0, and idd_ma is the mean over 71-81 us, 12.5 nA.
.param tramp=1u tstop=81u
VSUP VDD 0 PWL(0 0 {tramp} 1.8)
ILOAD VDD 0 PWL(0 0 1u 20n 81u 12n)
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

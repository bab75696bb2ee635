Start-up: settled before the ramp's end
* A 20 us ramp; the current reaches 5 mA at 10 us and stays. It last crosses the band (4.9 mA)
* at 9.8 us, before the ramp's end, so settle_us = 0 and idd_ma = 5.
.param tramp=20u tstop=80u
VSUP VDD 0 PWL(0 0 {tramp} 1.8)
ILOAD VDD 0 PWL(0 0 10u 5m)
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

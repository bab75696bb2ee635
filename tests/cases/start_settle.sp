Start-up: overshoot, then a known last exit from the 2 % band
* The ramp ends at 1 us. The current rises to 7 mA at 1.5 us and falls to its final 5 mA at
* 3.5 us: it first enters the band (4.9 mA) at 1.05 us and last leaves it (5.1 mA, falling) at
* 1.5 + 2 (7 - 5.1)/(7 - 5) = 3.4 us, so settle_us = 2.4 and idd_ma = 5.
.param tramp=1u tstop=61u
VSUP VDD 0 PWL(0 0 {tramp} 1.8)
ILOAD VDD 0 PWL(0 0 1.5u 7m 3.5u 5m)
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

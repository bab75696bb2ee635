Start-up: the sinks' current, averaged over the final window
* The supply as in start_settle. The sinks' current rises from 0.7 mA at 2 us to 0.9 mA at 61 us;
* over the last 10 us (51 to 61 us) it averages its value at 56 us, 0.7 + 0.2 x 54/59 = 0.88305 mA.
* A window at the run's start would read about 0.7 mA, and the supply current 5 mA.
.param tramp=1u tstop=61u
VSUP VDD 0 PWL(0 0 {tramp} 1.8)
ILOAD VDD 0 PWL(0 0 1.5u 7m 3.5u 5m)
VTR TR 0 {tramp}
VSK SK 0 0
ISK 0 SK PWL(0 0 2u 0.7m 61u 0.9m)
.tran 5n {tstop} 0 50n
.control
save i(vsup) v(tr) i(vsk)
run
let sm_idd = -i(vsup)
let sm_isink = i(vsk)
let sm_tramp = v(tr)[0]
source $ROOT/benches/startmeas.ctl
.endc
.end

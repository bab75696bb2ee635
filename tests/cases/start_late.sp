Start-up: a late excursion, and a ripple in the final window
* As start_settle, then a bump to 5.5 mA at 30.2 us, back at 5 mA at 30.4 us: the last exit from
* the band is at 30.2 + 0.2 (5.5 - 5.1)/0.5 = 30.36 us, so settle_us = 29.36, where the first
* crossing gives 0.05. From 51 us a triangle of +-1 % over two whole periods, ending on its peak
* of 5.05 mA, averages 5 mA: idd_ma = 5.
.param tramp=1u tstop=61u
VSUP VDD 0 PWL(0 0 {tramp} 1.8)
ILOAD VDD 0 PWL(0 0 1.5u 7m 3.5u 5m 30u 5m 30.2u 5.5m 30.4u 5m 50u 5m
+ 51u 5.05m 53.5u 4.95m 56u 5.05m 58.5u 4.95m 61u 5.05m)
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

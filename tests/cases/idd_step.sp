Supply current: 7 mA, then 5 mA from 3.5 us
* The last microsecond (4 to 5 us) holds 5 mA alone, so idd_ma = 5; the whole run would read more.
.param tramp=1u tstop=5u
VSUP VDD 0 PWL(0 0 {tramp} 1.8)
ILOAD VDD 0 PWL(0 0 1u 7m 3u 7m 3.5u 5m)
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

Supply current drifting 0.2 % over the final window
* 5 mA at 4 us rising to 5.01 mA at 5 us: the halves' means differ by 0.1 %, inside the 0.5 % band,
* and the window's mean is 5.005 mA.
.param tramp=1u tstop=5u
VSUP VDD 0 PWL(0 0 {tramp} 1.8)
ILOAD VDD 0 PWL(0 0 1u 5m 4u 5m 5u 5.01m)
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

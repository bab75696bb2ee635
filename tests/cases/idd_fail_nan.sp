Supply current with one NaN
* One point inside the final window is replaced by a NaN.
.param tramp=1u tstop=5u
VSUP VDD 0 PWL(0 0 {tramp} 1.8)
ILOAD VDD 0 PWL(0 0 1u 5m 5u 5m)
VTR TR 0 {tramp}
.tran 5n {tstop} 0 20n
.control
save i(vsup) v(tr)
run
let im_idd = -i(vsup)
let big = 1e308*10
let im_idd[length(im_idd)-5] = big - big
let im_tramp = v(tr)[0]
source $ROOT/benches/iddmeas.ctl
.endc
.end

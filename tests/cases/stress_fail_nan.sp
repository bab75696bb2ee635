Device stress: a NaN in the pair, inside the window
VP P 0 PWL(0 1.5 0.45u 1.5 0.5u 3 0.55u 1.5) 
VPS PS 0 SIN(0 0.3 10meg)
VN N 0 PWL(0 1.4 0.45u 1.4 0.5u 3 0.55u 1.4)
VNS NS 0 SIN(0 0.5 10meg)
VAD AD 0 SIN(0.5 0.2 10meg)
VBG BG 0 SIN(-0.8 -0.6 10meg)
.tran 1n 2u
.control
run
let st_t0 = 1u
let st_vdsp = v(p) + v(ps)
let st_vdsn = v(n) + v(ns)
let big = 1e308*10
let st_vdsn[1500] = big - big
let st_vgs_a = 1.2 + 0*time
let st_vds_a = v(ad)
let st_vgs_b = v(bg)
let st_vds_b = -0.3 + 0*time
set st_devices = ( a b )
source $ROOT/benches/stressmeas.ctl
.endc
.end

Device stress: known peaks after a spike before the window
* Window from 1 us. Pair: P 1.5 + 0.3 sin (peak 1.8 V), N 1.4 + 0.5 sin (peak 1.9 V), both
* with a 3 V spike at 0.5 us, outside the window. Device a: V_GS 1.2 V, V_DS 0.5 + 0.2 sin (0.7 V);
* device b, a PMOS: V_GS -(0.8 + 0.6 sin) (1.4 V), V_DS -0.3 V. Largest |V_GS| 1.4 V in b,
* largest |V_DS| 0.7 V in a.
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
let st_vgs_a = 1.2 + 0*time
let st_vds_a = v(ad)
let st_vgs_b = v(bg)
let st_vds_b = -0.3 + 0*time
set st_devices = ( a b )
source $ROOT/benches/stressmeas.ctl
.endc
.end

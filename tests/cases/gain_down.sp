Gain change: a known settle after a falling step
* 1 GHz tone of 1 V; at 100 ns the envelope falls to 0.25 (-12.04 dB) plus an excess of half of it
* that decays with 50 ns: it stays within 0.5 dB of 0.25 from 50 ln(0.5/0.0593) = 106.6 ns after the
* edge, read at the end of the one-cycle window (0.5 ns later), less 0.2 ns for the 0.002 dB of
* excess left in the final span: 106.9 ns. Device a: V_GS 0.8 + 0.6 sin (1.4 V), V_DS 1.3 V, V_GD
* -0.5 V; device b: V_GS 1.1 V, V_DS -(1.2 + 0.5 sin) (1.7 V), V_GD 0.2 V. Largest: V_DS of b.
BT TONE 0 V = (time < 100n ? 1 : 0.25*(1 + 0.5*exp(-(time - 100n)/50n)))*sin(2*pi*1e9*time)
VAG AG 0 SIN(0.8 0.6 10meg)
VBD BD 0 SIN(-1.2 -0.5 10meg)
.tran 20p 500n 0 20p
.control
run
let gm_fin = 1e9
let gm_edge = 100n
let gm_vout = v(tone)
let gm_vgs_a = v(ag)
let gm_vds_a = 1.3 + 0*time
let gm_vgd_a = -0.5 + 0*time
let gm_vgs_b = 1.1 + 0*time
let gm_vds_b = v(bd)
let gm_vgd_b = 0.2 + 0*time
set gm_devices = ( a b )
source $ROOT/benches/gainmeas.ctl
.endc
.end

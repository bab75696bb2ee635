Gain change: a known settle after a rising step
* 1 GHz tone of 0.25 V; at 150 ns the envelope rises to 1 V less a shortfall of 0.3 V that decays
* with 20 ns: it stays within 0.5 dB of 1 from 20 ln(0.3/0.0559) = 33.6 ns after the edge (+12.04 dB).
* Device a: V_GS 1.2 V, V_DS 0.4 + 0.3 sin (0.7 V), V_GD -(1.5 + 0.3 sin) (1.8 V); device b: V_GS
* 1.0 V, V_DS 1.6 V, V_GD 0.1 V. Largest: V_GD of a, listed first.
BT TONE 0 V = (time < 150n ? 0.25 : 1 - 0.3*exp(-(time - 150n)/20n))*sin(2*pi*1e9*time + 0.7)
VAD AD 0 SIN(0.4 0.3 10meg)
VAG AG 0 SIN(-1.5 -0.3 10meg)
.tran 20p 300n 0 20p
.control
run
let gm_fin = 1e9
let gm_edge = 150n
let gm_vout = v(tone)
let gm_vgs_a = 1.2 + 0*time
let gm_vds_a = v(ad)
let gm_vgd_a = v(ag)
let gm_vgs_b = 1.0 + 0*time
let gm_vds_b = 1.6 + 0*time
let gm_vgd_b = 0.1 + 0*time
set gm_devices = ( a b )
source $ROOT/benches/gainmeas.ctl
.endc
.end

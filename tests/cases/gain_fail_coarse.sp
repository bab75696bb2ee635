Garbled gain change: a 100 ps step
* A 100 ps step: 10 points a cycle.
BT TONE 0 V = (time < 150n ? 0.25 : 1 - 0.3*exp(-(time - 150n)/20n))*sin(2*pi*1e9*time)
.tran 100p 300n 0 100p
.control
run
let gm_fin = 1e9
let gm_edge = 150n
let gm_vout = v(tone)
let gm_vgs_a = 1.2 + 0*time
let gm_vds_a = 0.7 + 0*time
let gm_vgd_a = -0.5 + 0*time
set gm_devices = ( a )
source $ROOT/benches/gainmeas.ctl
.endc
.end

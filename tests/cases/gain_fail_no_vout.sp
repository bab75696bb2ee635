Garbled gain change: the output under another name
* The output under another name: no gm_vout.
BT TONE 0 V = (time < 150n ? 0.25 : 1 - 0.3*exp(-(time - 150n)/20n))*sin(2*pi*1e9*time)
.tran 20p 300n 0 20p
.control
run
let gm_fin = 1e9
let gm_edge = 150n
let gm_vout = v(tone)
let gm_vgs_a = 1.2 + 0*time
let gm_vds_a = 0.7 + 0*time
let gm_vgd_a = -0.5 + 0*time
let gm_out = gm_vout
unlet gm_vout
set gm_devices = ( a )
source $ROOT/benches/gainmeas.ctl
.endc
.end

Garbled gain change: the edge 15 ns after the run's start
* The edge 15 ns after the run's start: less than a cycle and 20 ns of tone before it.
BT TONE 0 V = (time < 15n ? 0.25 : 1)*sin(2*pi*1e9*time)
.tran 20p 300n 0 20p
.control
run
let gm_fin = 1e9
let gm_edge = 15n
let gm_vout = v(tone)
let gm_vgs_a = 1.2 + 0*time
let gm_vds_a = 0.7 + 0*time
let gm_vgd_a = -0.5 + 0*time
set gm_devices = ( a )
source $ROOT/benches/gainmeas.ctl
.endc
.end

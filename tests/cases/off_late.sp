Off current: DREP falls, rises again, then settles
* DREP at 0 V from 2.05 us, 0.5 V from 2.3 to 2.4 us, 1 mV after: its last time above 10 mV is
* 2.4 us, 0.4 us after EN, not its first fall at 0.05 us.
.param ten=2u tstop=14u
IDD 0 ID PWL(0 6m 2u 6m 2.05u 1u 4u 2n)
RID ID 0 1
VDREP DREP 0 PWL(0 1.28 2u 1.28 2.05u 0 2.3u 0 {2.3u+1n} 0.5 2.4u 0.5 {2.4u+1n} 1m)
VOP OP 0 1.5
VON ON 0 1.6
VTEN TEN 0 {ten}
.tran 5n {tstop} 0 50n
.control
save v(id) v(drep) v(op) v(on) v(ten)
run
let om_idd = v(id)
let om_vdrep = v(drep)
let om_voutp = v(op)
let om_voutn = v(on)
let om_ten = v(ten)[0]
source $ROOT/benches/offmeas.ctl
.endc
.end

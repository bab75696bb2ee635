Garbled: a NaN in om_idd
* one NaN
.param ten=2u tstop=14u
IDD 0 ID PWL(0 6m 2u 6m 2.05u 1u 4u 2n)
RID ID 0 1
VDREP DREP 0 PWL(0 1.28 2.1u 1.28 {2.1u+1n} 1m)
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
let big = 1e308*10
let om_idd[20] = big - big
source $ROOT/benches/offmeas.ctl
.endc
.end

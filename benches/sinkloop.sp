LNA sink bias loop gain, broken at the follower's gate in the V_GS/R branch

.include $ROOT/benches/lna_fixture.spice

* the source resistors to ground, no signal
VSRCP SRCP 0 0
VSRCN SRCN 0 0

* current injection into the follower's gate line; zero in the operating point
Iloop 0 xlna.xbias.vfg dc 0 ac 0

.control
set num_threads=1
op
let idd_op_ma = -1000*i(vsup)
echo "idd_op_ma = $&idd_op_ma"
* A dead reference has no loop to measure.
if idd_op_ma lt 1
  echo "Error: sinkloop: the operating point has a dead bias, $&idd_op_ma mA"
  quit 1
end

* voltage injection in series with the break: VFG the follower's gate, VF the V_GS device's drain
alter @v.xlna.xbias.vslp[acmag]=1
ac dec 20 1k 10g
let lm_vx = v(xlna.xbias.vfg)
let lm_vy = v(xlna.xbias.vf)
set loopmeas_v = $curplot

* current injection into VFG; the probe's current flows from VFG into VF
alter @v.xlna.xbias.vslp[acmag]=0
alter @iloop[acmag]=1
ac dec 20 1k 10g
let lm_iy = -i(v.xlna.xbias.vslp)
let lm_ix = lm_iy + 1
set loopmeas_i = $curplot
source $ROOT/benches/loopmeas.ctl
.endc
.end

LNA replica loop gain, broken at the replica's gate

.include $ROOT/benches/lna_fixture.spice

* the source resistors to ground, no signal
VSRCP SRCP 0 0
VSRCN SRCN 0 0

* current injection into the replica's gate line; zero in the operating point
Iloop 0 xlna.vrep dc 0 ac 0

.control
set num_threads=1
op
let idd_op_ma = -1000*i(vsup)
echo "idd_op_ma = $&idd_op_ma"
* A dead reference has no loop to measure.
if idd_op_ma lt 1
  echo "Error: loop: the operating point has a dead bias, $&idd_op_ma mA"
  quit 1
end

* voltage injection in series with the break: VREP load side, VREPF the follower
alter @v.xlna.vrep_probe[acmag]=1
ac dec 20 1k 10g
let lm_vx = v(xlna.vrep)
let lm_vy = v(xlna.vrepf)
set loopmeas_v = $curplot

* current injection into VREP; the probe's current flows from VREP into the follower
alter @v.xlna.vrep_probe[acmag]=0
alter @iloop[acmag]=1
ac dec 20 1k 10g
let lm_iy = -i(v.xlna.vrep_probe)
let lm_ix = lm_iy + 1
set loopmeas_i = $curplot
source $ROOT/benches/loopmeas.ctl
.endc
.end

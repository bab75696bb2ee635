Loop gain of a known two-pole loop, driver 5 kohm, load 50 kohm
* The loop gain at the break is gm (R_O || R_L || C_L) / ((1 + s R1 C1)(1 + s R2 C2)):
* 22 mS x 4.545 kohm = 100, poles at 10 kHz (C_L), 1 MHz and 3 MHz. The driver and load
* impedances are unequal, so neither injection alone gives it.
RO Y 0 5k
RL X 0 50k
CL X 0 3.5014n
VPR X Y 0
E1 A 0 X 0 1
R1 A P1 1k
C1 P1 0 159.155p
E2 B 0 P1 0 1
R2 B P2 1k
C2 P2 0 53.0516p
G1 Y 0 P2 0 22m
IINJ 0 X dc 0 ac 0
.control
alter @vpr[acmag]=1
ac dec 50 100 1g
let lm_vx = v(x)
let lm_vy = v(y)
set loopmeas_v = $curplot
alter @vpr[acmag]=0
alter @iinj[acmag]=1
ac dec 50 100 1g
let lm_iy = -i(vpr)
let lm_ix = lm_iy + 1
set loopmeas_i = $curplot
source $ROOT/benches/loopmeas.ctl
.endc
.end

Loop gain with its sign swapped: positive feedback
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
G1 0 Y P2 0 22m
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

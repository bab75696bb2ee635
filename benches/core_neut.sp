initio-lna core_neut: neutralization residual of the drawn pair alone

.param irep=0.33m
.include $ROOT/benches/core_neut_fixture.spice

.control
set num_threads=1

* find the replica's gate voltage, then bias both gates with it
echo "core_neut: replica operating point"
op
let vgate_v = v(vrep)
echo "vgate_v = $&vgate_v"
alter vagp dc = $&vgate_v
alter vagn dc = $&vgate_v
op
let ipair_ma = -1e3*(i(vdp) + i(vdn))
echo "ipair_ma = $&ipair_ma"
if ipair_ma < 1
  echo "error: the pair carries $&ipair_ma mA"
  quit 1
end

set neut_dp = dp
set neut_dn = dn
source $ROOT/benches/neut.ctl
.endc

.end

initio-lna neut: neutralization residual of the pair at 2.44 GHz

.include $ROOT/benches/lna_fixture.spice
.include $ROOT/benches/neut_fixture.spice

.control
set num_threads=1

* the bias must have started: a zero-current operating point voids the run
echo "neut: operating point"
op
let idd_op_ma = -1e3*i(vsup)
if idd_op_ma < 1
  echo "error: operating point without bias current, $&idd_op_ma mA"
  quit 1
end
echo "idd_op_ma = $&idd_op_ma"

set neut_dp = xlna.dp
set neut_dn = xlna.dn
source $ROOT/benches/neut.ctl
.endc

.end

Neutralization residual, Cgd 80 fF against C_N 100 fF: residual -20 fF, -25 %
.param cn=100f
.include $ROOT/tests/cases/neut_pair.spice
.control
op
set neut_dp = dp
set neut_dn = dn
source $ROOT/benches/neut.ctl
.endc
.end

Neutralization residual with the drain nets not named: must fail
.param cn=60f
.include $ROOT/tests/cases/neut_pair.spice
.control
op
source $ROOT/benches/neut.ctl
.endc
.end

Garbled: ac plots in place of sp
.include $ROOT/tests/cases/networks.spice
VIN A 0 dc 0 ac 1
RS A IP 50
RN IN 0 50
XDUT IP IN OP ON pad
RL OP ON 100
.control
ac lin 17 2.40g 2.48g
set rfmeas_band = $curplot
ac dec 20 10meg 25g
set rfmeas_wide = $curplot
source $ROOT/benches/rfmeas.ctl
.endc
.end

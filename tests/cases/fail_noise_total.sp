Garbled: the integrated noise plot
.include $ROOT/tests/cases/networks.spice
VIN A B dc 0 ac 1
RSP A IP 50 noisy=0
RSN B IN 50 noisy=0
RDC A 0 1g noisy=0
XDUT IP IN OP ON pad
RL OP ON 100 noisy=0
.temp 27
.control
noise v(OP,ON) VIN lin 17 2.40g 2.48g 1
set rfmeas_noise = noise2
source $ROOT/benches/rfmeas.ctl
.endc
.end

Garbled: no plot named
.include $ROOT/tests/cases/networks.spice
VP1 IP 0 dc 0 ac 1 portnum 1 z0 50
VP2 IN 0 dc 0 ac 1 portnum 2 z0 50
VP3 OP 0 dc 0 ac 1 portnum 3 z0 50
VP4 ON 0 dc 0 ac 1 portnum 4 z0 50
XDUT IP IN OP ON pad
.control
sp lin 17 2.40g 2.48g
source $ROOT/benches/rfmeas.ctl
.endc
.end

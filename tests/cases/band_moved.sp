Known answer: a band of 1.0-1.2 GHz, which the 2.40-2.48 GHz sweep does not reach
.csparam band_lo=1.0e9 band_hi=1.2e9 band_fc=1.1e9
* four matched ports; rfmeas.ctl must stop before it reads any S-parameter
VP1 IP 0 dc 0 ac 1 portnum 1 z0 50
VP2 IN 0 dc 0 ac 1 portnum 2 z0 50
VP3 OP 0 dc 0 ac 1 portnum 3 z0 50
VP4 ON 0 dc 0 ac 1 portnum 4 z0 50
R1 IP 0 50
R2 IN 0 50
R3 OP 0 50
R4 ON 0 50
.control
sp lin 17 2.40g 2.48g
set rfmeas_band = $curplot
source $ROOT/benches/rfmeas.ctl
.endc
.end

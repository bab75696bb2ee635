LNA S-parameters, match and stability

.include $ROOT/spice/lna.spice

* supply and LNA
Vdd VDD 0 {vdd}
XLNA VDD 0 RFIN_P RFIN_N RFOUT_P RFOUT_N lna

* four 50 ohm ports
* A port is a source that acts in the operating point too, so each reaches the LNA through a
* 10 nF block; 50 ohm to 0 V on a follower output would run it at about 9 mA.
VP1 P1 0 dc 0 ac 1 portnum 1 z0 50
VP2 P2 0 dc 0 ac 1 portnum 2 z0 50
VP3 P3 0 dc 0 ac 1 portnum 3 z0 50
VP4 P4 0 dc 0 ac 1 portnum 4 z0 50
Cb1 P1 RFIN_P 10n
Cb2 P2 RFIN_N 10n
Cb3 P3 RFOUT_P 10n
Cb4 P4 RFOUT_N 10n
* DC path for inputs that sit between two blocking capacitors
Rdc1 RFIN_P 0 1g
Rdc2 RFIN_N 0 1g

* mixer load
Clp RFOUT_P 0 150f
Cln RFOUT_N 0 150f

.control
set num_threads=1
* operating point, to compare with the ac bench
op
let idd_op_ma = -1000 * i(vdd)
let vout_op_v = v(rfout_p)
print idd_op_ma vout_op_v

* band for S11 and S12, wide for mu
* A log sweep stops short of its end, so it runs past 20 GHz; rfmeas.ctl keeps 10 MHz-20 GHz.
sp lin 17 2.40g 2.48g
set rfmeas_band = $curplot
sp dec 40 10meg 25g
set rfmeas_wide = $curplot
source $ROOT/benches/rfmeas.ctl
.endc
.end

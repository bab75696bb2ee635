* LNA between four 50 ohm ports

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

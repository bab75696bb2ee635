* Four 50 ohm ports on the fixture's pins
* The deck leaves SRCP and SRCN open, so the fixture's source resistors carry no current. A port is a
* source that acts in the operating point too, so each reaches the LNA through a 10 nF block; 50 ohm to
* 0 V on a follower output would run it at about 9 mA.
VP1 P1 0 dc 0 ac 1 portnum 1 z0 50
VP2 P2 0 dc 0 ac 1 portnum 2 z0 50
VP3 P3 0 dc 0 ac 1 portnum 3 z0 50
VP4 P4 0 dc 0 ac 1 portnum 4 z0 50
Cb1 P1 RFIN_P 10n
Cb2 P2 RFIN_N 10n
Cb3 P3 RFOUT_P 10n
Cb4 P4 RFOUT_N 10n

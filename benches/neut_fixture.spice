* Pair reverse admittance fixture: gates at AC ground, drains driven

VSUP VDD 0 {vdd}

* input pins terminated as in use, outputs on the mixer load
RSP RFIN_P 0 50
RSN RFIN_N 0 50
XLNA VDD 0 RFIN_P RFIN_N RFOUT_P RFOUT_N lna
CLP RFOUT_P 0 150f
CLN RFOUT_N 0 150f

* gates at AC ground through ammeters
CGP xlna.gp AGP 1n
VAGP AGP 0 DC 0
CGN xlna.gn AGN 1n
VAGN AGN 0 DC 0

* drains driven, differentially first
CDP xlna.dp ADP 1n
VDP ADP 0 DC 0 AC 1 0
CDN xlna.dn ADN 1n
VDN ADN 0 DC 0 AC 1 180

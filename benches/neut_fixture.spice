* Pair reverse admittance fixture: gates at AC ground, drains driven
* It goes after benches/lna_fixture.spice.

* input pins terminated as in use
VSRCP SRCP 0 0
VSRCN SRCN 0 0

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

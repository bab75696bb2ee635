* Core-only neutralization fixture

.include $ROOT/benches/band.spice

XCORE GP GN DP DN SP SN VREP DREP 0 lna_core

* replica fed as in the LNA at tt
IREP 0 DREP {irep}
* hold the replica's drain at the pair's drain voltage, as the bias follower does in the LNA
EREP VREP 0 DREP VDRAIN 20
VDRAIN VDRAIN 0 {vdd - 0.4}

* gates at AC ground through the bias sources, which are also the ammeters
VAGP GP 0 DC 0.5 AC 0
VAGN GN 0 DC 0.5 AC 0

* drains driven at the LNA's drain voltage (supply less the R_CM drop), differentially first
VDP DP 0 DC {vdd - 0.4} AC 1 0
VDN DN 0 DC {vdd - 0.4} AC 1 180

* sources at ground, as Ls is at DC
VSP SP 0 0
VSN SN 0 0

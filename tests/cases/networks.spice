* Known-answer networks for the RF measurement tests

* the band that rfmeas.ctl reads, as benches/lna_fixture.spice gives it to the benches; the cases'
* sweeps and known answers are drawn around it
.csparam band_lo=2.40e9 band_hi=2.48e9 band_fc=2.44e9

* matched pad, 6.02 dB
* Differential half: T of 50/3, 200/3 (half of RX), 50/3 ohm, matched to 50 ohm, S21 = 1/2.
* Common half: RX carries no current, so 100/3 ohm in series.
.subckt pad INP INN OUTP OUTN
R1P INP MP {50/3}
R1N INN MN {50/3}
RX MP MN {400/3}
R2P MP OUTP {50/3}
R2N MN OUTN {50/3}
.ends

* matched pad with shunts to ground
* Differential half: 200 ohm and RX/2 = 100 ohm in parallel, matched as pad.
* Common half: T of 50/3, 200, 50/3 ohm.
.subckt padg INP INN OUTP OUTN
R1P INP MP {50/3}
R1N INN MN {50/3}
RGP MP 0 200
RGN MN 0 200
RX MP MN 200
R2P MP OUTP {50/3}
R2N MN OUTN {50/3}
.ends

* mismatch rising with frequency: series inductors on both sides of padg
* The input pair moves the noise figure, the output pair moves mu.
.subckt tilt_l INP INN OUTP OUTN
L1P INP AP 4n
L1N INN AN 4n
XP AP AN BP BN padg
L2P BP OUTP 4n
L2N BN OUTN 4n
.ends

* mismatch falling with frequency: series capacitors on both sides of padg
.subckt tilt_c INP INN OUTP OUTN
C1P INP AP 1p
C1N INN AN 1p
XP AP AN BP BN padg
C2P BP OUTP 1p
C2N BN OUTN 1p
.ends

* non-reciprocal amplifier
* Half-circuit Y: Y11 = 1/RG + jwCI (+ 2/RX differential), Y22 = 1/RO + jwCO,
* Y12 = GR, Y21 = GC (+ 2 GF differential).
.subckt amp INP INN OUTP OUTN
RGP INP 0 100
RGN INN 0 100
RX INP INN 200
CIP INP 0 0.5p
CIN INN 0 0.5p
GFP OUTP 0 INP INN 20m
GFN OUTN 0 INN INP 20m
GCP OUTP 0 INP 0 5m
GCN OUTN 0 INN 0 5m
GRP INP 0 OUTP 0 0.5m
GRN INN 0 OUTN 0 0.5m
ROP OUTP 0 50
RON OUTN 0 50
COP OUTP 0 0.3p
CON OUTN 0 0.3p
.ends

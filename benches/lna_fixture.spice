* LNA bench fixture
* The LNA with its supply, source resistors and mixer load, shared by every deck that simulates the
* whole LNA (benches, sweeps, the characteriser's). A deck includes this file, then drives the source
* nodes SRCP and SRCN (or leaves them open when its own ports reach the pins), and may set the
* parameters below with its own .param line after the include: the last .param wins.

.include $ROOT/spice/lna.spice

* tramp: supply ramp time; ramp = 0 holds the supply at vdd from t = 0, so that a transient starts
* from the operating point; rs: source resistance a side
.param tramp=1u ramp=1 rs=50

* band_lo, band_hi, band_fc
.include $ROOT/benches/band.spice

* supply: vdd in DC analyses and the operating point, a ramp from 0 V in a transient
VSUP VDD 0 DC {vdd} PWL(0 {vdd*(1-ramp)} {tramp} {vdd})

* the LNA's own supply current, i(vidd), apart from the mode pins' driver inverters
VIDD VDD VDDL 0
XLNA VDDL 0 RFIN_P RFIN_N RFOUT_P RFOUT_N EN STEP lna

* mode pins EN (high on) and STEP (high gives low gain), each driven by a kit inverter on VDD from a
* source with a tedge edge: en and step are the levels in DC analyses and from t = 0, en_to and
* step_to the levels from en_at and step_at on (a negative value keeps the first level)
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param en=1 en_at=1 en_to=-1 step=0 step_at=1 step_to=-1 tedge=100p
.param en_end={en_to < 0 ? en : en_to} step_end={step_to < 0 ? step : step_to}
VENI ENI 0 DC {vdd*(1-en)} PWL(0 {vdd*(1-en)} {en_at} {vdd*(1-en)} {en_at+tedge} {vdd*(1-en_end)})
VSTEPI STEPI 0 DC {vdd*(1-step)} PWL(0 {vdd*(1-step)} {step_at} {vdd*(1-step)} {step_at+tedge} {vdd*(1-step_end)})
XENDRV ENI 0 0 VDD VDD EN sky130_fd_sc_hd__inv_2
XSTEPDRV STEPI 0 0 VDD VDD STEP sky130_fd_sc_hd__inv_2

* source resistors from the driven nodes, noiseless: rfmeas.ctl adds their 290 K noise by calculation,
* since ngspice's resistor noise at an instance temperature is not trusted
RSP SRCP RFIN_P {rs} noisy=0
RSN SRCN RFIN_N {rs} noisy=0

* DC path for the pins, which are blocked on chip, when the source floats or is blocked
RDCP RFIN_P 0 1g noisy=0
RDCN RFIN_N 0 1g noisy=0

* mixer load
CLP RFOUT_P 0 150f
CLN RFOUT_N 0 150f

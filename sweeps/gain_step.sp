Low-gain check: S11 and the gain step with a shunt from each drain to VCM

.include $ROOT/benches/lna_fixture.spice
.include $ROOT/benches/sp_ports.spice

* rshunt a side; ideal resistors, since the step's switch and resistor are not drawn yet
.param rshunt=67
Rstp xlna.dp xlna.vcm {rshunt}
Rstn xlna.dn xlna.vcm {rshunt}

.control
set num_threads=1

* S11 over the band in the low-gain state
sp lin 17 $&band_lo $&band_hi
set rfmeas_band = $curplot
source $ROOT/benches/rfmeas.ctl

* lift the output ports off RFOUT and drive the input ports differentially, as in the ac bench
alter cb3 capacitance = 1e-18
alter cb4 capacitance = 1e-18
alter @vp2[acphase] = 180
alter @vp3[acmag] = 0
alter @vp4[acmag] = 0

* gain at the band centre with the shunts and without
ac lin 1 $&band_fc $&band_fc
let g = db(v(rfout_p, rfout_n) / v(rfin_p, rfin_n))
* keep it as a variable, since vectors stay in their plot
set gain_low = "$&g"
alter rstp resistance = 1e12
alter rstn resistance = 1e12
ac lin 1 $&band_fc $&band_fc
let g = db(v(rfout_p, rfout_n) / v(rfin_p, rfin_n))
let step = g - $gain_low
echo "gain_low_db = $gain_low"
echo "gain_high_db = $&g"
echo "step_db = $&step"
.endc
.end

LNA noise figure

.include $ROOT/spice/lna.spice

* supply and LNA
Vdd VDD 0 {vdd}
XLNA VDD 0 RFIN_P RFIN_N RFOUT_P RFOUT_N lna

* differential source EMF, 50 ohm a side
* The source resistors are noiseless: rfmeas.ctl adds their 290 K noise by calculation, since
* ngspice's resistor noise at an instance temperature is not trusted.
Vin SRCP SRCN dc 0 ac 1
Rsp SRCP RFIN_P 50 noisy=0
Rsn SRCN RFIN_N 50 noisy=0
* DC path for the floating source
Rdc1 RFIN_P 0 1g noisy=0
Rdc2 RFIN_N 0 1g noisy=0

* mixer load
Clp RFOUT_P 0 150f
Cln RFOUT_N 0 150f

.control
set num_threads=1
* linearized noise, with each device's part (pts_per_summary 1)
noise v(RFOUT_P,RFOUT_N) Vin lin 17 2.40g 2.48g 1
set rfmeas_noise = noise1
source $ROOT/benches/rfmeas.ctl

* five largest contributors at 2.44 GHz
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_contrib.txt all
shell tclsh $ROOT/benches/rfmeas.tcl noise_contrib.txt 2.44e9 5
.endc
.end

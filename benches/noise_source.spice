* LNA driven by a noiseless differential source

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

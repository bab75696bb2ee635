* Tone bench stand-in for the tran measurement tests

* Ideal sources with known waveforms. The deck sets fin, ton, k (output over input amplitude),
* idd0 (supply current), idrift (a current added in a ramp from 0 to ton, 1 us in every deck),
* vdsp_pk and vdsn_pk (peak V_DS of each side once the tone is on).

* input: 20 mV peak differential at fin from ton
VIP IP 0 SIN(0 10m {fin} {ton} 0 0)
VIN IN 0 SIN(0 10m {fin} {ton} 0 180)

* output: k times the input, 50 degrees late, on a 20 mV differential offset, with a second
* harmonic of 0.3 times the fundamental on one side
VOP OP OPH SIN(0.92 {10m*k} {fin} {ton} 0 -50)
VOPH OPH 0 SIN(0 {6m*k} {2*fin} {ton} 0 30)
VON ON 0 SIN(0.90 {10m*k} {fin} {ton} 0 130)

* supply: 1.8 V and idd0 drawn, each with an in-phase ripple at fin, so that over whole cycles
* the mean power is 1.8 idd0 + 0.1 (idd0/5)/2 = 1.81 idd0, plus 1.8 idrift
VSUP VDD 0 SIN(1.8 0.1 {fin} 0 0 0)
ILOAD VDD 0 SIN({idd0} {idd0/5} {fin} 0 0 0)
IDRIFT VDD 0 PWL(0 0 {ton} {idrift})

* pair V_DS: 1.2 V with flat-topped pulses to vdsp_pk and vdsn_pk once the tone is on
VDSP DSP 0 PULSE(1.2 {vdsp_pk} {ton+2n} 50p 50p 200p 1n)
VDSN DSN 0 PULSE(1.2 {vdsn_pk} {ton+2.5n} 50p 50p 200p 1n)

* Cubic stand-in for the two-tone measurement tests

* Ideal sources and a memoryless polynomial with known products. The deck sets pin (dBm, the tone
* level), k2 (tone 2's amplitude over tone 1's), a1, a2, a3, vdsp_pk and vdsn_pk. Tone 1 is
* va = sqrt(200 mW 10^(pin/10)) peak differential, its available power pin in 100 ohm.
.param va={sqrt(0.2*10**(pin/10))}

* input: two tones at f1 and f2 from t = 0, split between the sides
VIP1 IP IP2 SIN(0 {va/2} 2.44e9 0 0 0)
VIP2 IP2 0 SIN(0 {k2*va/2} 2.46e9 0 0 0)
VIN1 IN IN2 SIN(0 {va/2} 2.44e9 0 0 180)
VIN2 IN2 0 SIN(0 {k2*va/2} 2.46e9 0 0 180)

* output: y = a1 x + a2 x^2 + a3 x^3 of the differential input x, split between the sides on a
* 0.9 V common level; the a2 products (DC, 20 MHz, 2 f1 ...) fall in no measured bin.
* Powers are written as products: a B-source's ** takes the magnitude of a negative base.
BX X 0 V = v(ip) - v(in)
BOP OP 0 V = 0.9 + (a1*v(x) + a2*v(x)*v(x) + a3*v(x)*v(x)*v(x))/2
BON ON 0 V = 0.9 - (a1*v(x) + a2*v(x)*v(x) + a3*v(x)*v(x)*v(x))/2

* Newton's default tolerance leaves up to 7e-5 V in the output, half the products at -32 dBm
.options reltol=1e-7 vntol=1e-12

* pair V_DS: 1.2 V with one flat-topped pulse each to vdsp_pk and vdsn_pk, before the window so
* that their breakpoints leave the simulator's steps in it alone
VDSP DSP 0 PWL(0 1.2 2n 1.2 2.05n {vdsp_pk} 2.25n {vdsp_pk} 2.3n 1.2)
VDSN DSN 0 PWL(0 1.2 2.5n 1.2 2.55n {vdsn_pk} 2.75n {vdsn_pk} 2.8n 1.2)

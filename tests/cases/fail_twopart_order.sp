Garbled: the switch after the tone
* The source and load are 50 ohm, so at resonance the load takes half the EMF: gain 20 log10(1/2).
* Q = 2 pi fin lres / 100 = 10, so a window run at coarse steps would read far off.
.param fin=2.44e9 ton=2.5u tw0={ton+20n} tw1={tw0+100/fin} lres=65n
.param cres={1/((2*3.14159265358979*fin)**2*lres)}
VSUP VDD 0 PWL(0 0 100n 1.8)
RSUP VDD 0 360
VS SRC 0 SIN(0 10m {fin} {ton} 0 0)
RS SRC A 50
LR A B {lres}
CR B OUT {cres}
RL OUT 0 50
.csparam fin={fin} ton={ton} tw0={tw0} tw1={tw1}
.control
let tp_step = 10p
let tp_stop = tw1
let tp_start = ton - 1u
let tp_switch = ton + 5n
let tp_ton = ton
source $ROOT/benches/twopart.ctl
linearize
let tm_fin = fin
let tm_ton = ton
let tm_tw0 = tw0
let tm_tw1 = tw1
let tm_vin = v(src)
let tm_vout = v(out)
let tm_vdd = v(vdd)
let tm_idd = -i(vsup)
let tm_vdsp = v(out)
let tm_vdsn = v(out)
source $ROOT/benches/tranmeas.ctl
.endc
.end

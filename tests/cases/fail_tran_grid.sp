Garbled: the transient not linearized
.param fin=2.44e9 ton=1u tw0={ton+20n} tw1={tw0+100/fin}
.param k=0.5 idd0=5m idrift=0 vdsp_pk=1.5 vdsn_pk=1.4
.include $ROOT/tests/cases/tone_sources.spice
.csparam fin={fin} ton={ton} tw0={tw0} tw1={tw1}
.control
let tpre = ton - 1u
tran 10p $&tw1 $&tpre 10p
let tm_fin = fin
let tm_ton = ton
let tm_tw0 = tw0
let tm_tw1 = tw1
let tm_vin = v(ip) - v(in)
let tm_vout = v(op) - v(on)
let tm_vdd = v(vdd)
let tm_idd = -i(vsup)
let tm_vdsp = v(dsp)
let tm_vdsn = v(dsn)
source $ROOT/benches/tranmeas.ctl
.endc
.end

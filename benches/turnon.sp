initio-lna turnon: gain, bias and supply current after EN rises

.include $ROOT/benches/lna_fixture.spice

* the supply ramps with EN low; EN rises at ten
.param tramp=1u ten=3u
.param en=0 en_at={ten} en_to=1

* tone bursts at fin, -30 dBm available, at ob1 to ob11 after EN rises; the last one gives the final
* gain. Each burst: the fine step from 1 ns before its tone, the tone, tset for the input and drain
* networks, a window of 10 cycles, and 1 ns more
.param fin={band_fc} pav_dbm=-30
.param vemf={sqrt(16*rs*1e-3*10**(pav_dbm/10))}
.param ob1=250n ob2=500n ob3=750n ob4=1u ob5=1.25u ob6=1.5u ob7=1.75u ob8=2u ob9=2.5u ob10=3u ob11=5u
.param tset=5n tw={10/fin}
.param tstop={ten+ob11+tset+tw+5n}

* envelope of the bursts (its corners are the breakpoints where the fine step starts and ends)
VENV ENV 0 PWL(0 0
+ {ten+ob1-1n} 0 {ten+ob1} 0 {ten+ob1+0.5n} 1 {ten+ob1+tset} 1 {ten+ob1+tset+tw} 1 {ten+ob1+tset+tw+0.5n} 0
+ {ten+ob2-1n} 0 {ten+ob2} 0 {ten+ob2+0.5n} 1 {ten+ob2+tset} 1 {ten+ob2+tset+tw} 1 {ten+ob2+tset+tw+0.5n} 0
+ {ten+ob3-1n} 0 {ten+ob3} 0 {ten+ob3+0.5n} 1 {ten+ob3+tset} 1 {ten+ob3+tset+tw} 1 {ten+ob3+tset+tw+0.5n} 0
+ {ten+ob4-1n} 0 {ten+ob4} 0 {ten+ob4+0.5n} 1 {ten+ob4+tset} 1 {ten+ob4+tset+tw} 1 {ten+ob4+tset+tw+0.5n} 0
+ {ten+ob5-1n} 0 {ten+ob5} 0 {ten+ob5+0.5n} 1 {ten+ob5+tset} 1 {ten+ob5+tset+tw} 1 {ten+ob5+tset+tw+0.5n} 0
+ {ten+ob6-1n} 0 {ten+ob6} 0 {ten+ob6+0.5n} 1 {ten+ob6+tset} 1 {ten+ob6+tset+tw} 1 {ten+ob6+tset+tw+0.5n} 0
+ {ten+ob7-1n} 0 {ten+ob7} 0 {ten+ob7+0.5n} 1 {ten+ob7+tset} 1 {ten+ob7+tset+tw} 1 {ten+ob7+tset+tw+0.5n} 0
+ {ten+ob8-1n} 0 {ten+ob8} 0 {ten+ob8+0.5n} 1 {ten+ob8+tset} 1 {ten+ob8+tset+tw} 1 {ten+ob8+tset+tw+0.5n} 0
+ {ten+ob9-1n} 0 {ten+ob9} 0 {ten+ob9+0.5n} 1 {ten+ob9+tset} 1 {ten+ob9+tset+tw} 1 {ten+ob9+tset+tw+0.5n} 0
+ {ten+ob10-1n} 0 {ten+ob10} 0 {ten+ob10+0.5n} 1 {ten+ob10+tset} 1 {ten+ob10+tset+tw} 1 {ten+ob10+tset+tw+0.5n} 0
+ {ten+ob11-1n} 0 {ten+ob11} 0 {ten+ob11+0.5n} 1 {ten+ob11+tset} 1 {ten+ob11+tset+tw} 1 {ten+ob11+tset+tw+0.5n} 0)

* differential source: EMF vemf peak across 2 x rs within each burst, zero DC
BSRCP SRCP 0 V = v(env)*{vemf/2}*sin(2*pi*{fin}*time)
BSRCN SRCN 0 V = -v(env)*{vemf/2}*sin(2*pi*{fin}*time)

.csparam ten={ten} fin={fin} tset={tset} tw={tw} tstop={tstop}
.csparam ob1={ob1} ob2={ob2} ob3={ob3} ob4={ob4} ob5={ob5} ob6={ob6} ob7={ob7} ob8={ob8} ob9={ob9} ob10={ob10} ob11={ob11}

.control
set num_threads=1
save v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) i(vidd) v(xlna.gp) v(xlna.gn) i(l.xlna.xlsp.l1) i(l.xlna.xlsn.l1)
save @m.xlna.xbufp.xm2.msky130_fd_pr__nfet_01v8[id] @m.xlna.xbufn.xm2.msky130_fd_pr__nfet_01v8[id]

* the bursts' times, from the offsets above
compose tn_off values $&ob1 $&ob2 $&ob3 $&ob4 $&ob5 $&ob6 $&ob7 $&ob8 $&ob9 $&ob10 $&ob11
let tn_tb = ten + tn_off

* the coarse step, and 10 ps (41 points a cycle) over each burst
echo "turnon: transient"
let bs_step = 10p
let bs_stop = tstop
let bs_tone = tn_tb
let bs_fine0 = tn_tb - 1n
let bs_fine1 = tn_tb + tset + tw + 1n
source $ROOT/benches/bursts.ctl
echo "turnon: measure"

* inputs of turnmeas.ctl
let tn_ten = ten
let tn_fin = fin
let tn_w0 = tn_tb + tset
let tn_w1 = tn_tb + tset + tw
let tn_vin = v(rfin_p) - v(rfin_n)
let tn_vout = v(rfout_p) - v(rfout_n)
let tn_idd = i(vidd)
* the follower sinks' drain current and the pair's current, mean of the two sides
let tn_isink = (@m.xlna.xbufp.xm2.msky130_fd_pr__nfet_01v8[id] + @m.xlna.xbufn.xm2.msky130_fd_pr__nfet_01v8[id])/2
let tn_ipair = (i(l.xlna.xlsp.l1) + i(l.xlna.xlsn.l1))/2
let tn_vg = (v(xlna.gp) + v(xlna.gn))/2
source $ROOT/benches/turnmeas.ctl
.endc

.end

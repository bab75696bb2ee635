initio-lna tran: tone gain, supply power and pair V_DS after start-up

.include $ROOT/benches/lna_fixture.spice

* tone: peak EMF across both sides for pav_dbm available into 2 rs
.param fin={band_fc} pav_dbm=-30
.param vemf={sqrt(16*rs*1e-3*10**(pav_dbm/10))}
* timing: the 100 ns ramp, the 2 us start-up budget and 0.9 us margin before the tone, in which the
* gate bias at ss_hot settles within the 1 % guard; the fit window starts 20 ns after the tone and
* holds 100 cycles
.param tramp=100n
.param ton=3u tw0={ton+20n} tw1={tw0+100/fin}
* the fine step starts tfine before the tone
.param tfine=50n

* differential source: EMF vemf peak across 2 x rs, zero DC
VSRCP SRCP 0 DC 0 SIN(0 {vemf/2} {fin} {ton} 0 0)
VSRCN SRCN 0 DC 0 SIN(0 {vemf/2} {fin} {ton} 0 180)

.csparam fin={fin} ton={ton} tw0={tw0} tw1={tw1} tfine={tfine}

.control
set num_threads=1
save v(vdd) i(vsup) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(xlna.dp) v(xlna.dn) v(xlna.sp) v(xlna.sn)

* ramp and start-up at a coarse step, the last tfine before the tone and the window at 10 ps
* (41 points a cycle); the saved run starts 1 us before the tone, as tranmeas.ctl asks
echo "tran: transient"
let tp_step = 10p
let tp_stop = tw1
let tp_start = ton - 1u
let tp_switch = ton - tfine
let tp_ton = ton
source $ROOT/benches/twopart.ctl
linearize
echo "tran: fit"

* inputs of tranmeas.ctl, on the uniform grid
let tm_fin = fin
let tm_ton = ton
let tm_tw0 = tw0
let tm_tw1 = tw1
let tm_vin = v(rfin_p) - v(rfin_n)
let tm_vout = v(rfout_p) - v(rfout_n)
let tm_vdd = v(vdd)
let tm_idd = -i(vsup)
let tm_vdsp = v(xlna.dp) - v(xlna.sp)
let tm_vdsn = v(xlna.dn) - v(xlna.sn)
source $ROOT/benches/tranmeas.ctl
.endc

.end

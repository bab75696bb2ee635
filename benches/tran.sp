initio-lna tran: tone gain, supply power and pair V_DS after start-up
* Supply ramp 0 -> vdd in 100 ns; a 2.44 GHz differential tone of -30 dBm available
* from two real 50 ohm source resistors, switched on at ton once the bias has settled.
* One fixed 10 ps step (41 points a cycle) for the whole run; DFT over 100 whole cycles.

.include $ROOT/spice/lna.spice

* tone: peak EMF across both sides for pav_dbm available into 2 rs
.param fin=2.44e9 pav_dbm=-30 rs=50
.param vemf={sqrt(16*rs*1e-3*10**(pav_dbm/10))}
* timing: the 100 ns ramp, the 2 us start-up budget and 0.4 us margin before the tone;
* the fit window starts 20 ns after it and holds 100 cycles
.param ton=2.5u tw0={ton+20n} tw1={tw0+100/fin}

* supply ramp
VSUP VDD 0 PWL(0 0 100n {vdd})

* differential source: EMF vemf peak across 2 x 50 ohm, zero DC
VSP SRCP 0 DC 0 SIN(0 {vemf/2} {fin} {ton} 0 0)
VSN SRCN 0 DC 0 SIN(0 {vemf/2} {fin} {ton} 0 180)
RSP SRCP RFIN_P {rs}
RSN SRCN RFIN_N {rs}

XLNA VDD 0 RFIN_P RFIN_N RFOUT_P RFOUT_N lna

* mixer load
CLP RFOUT_P 0 150f
CLN RFOUT_N 0 150f

.csparam fin={fin} ton={ton} tw0={tw0} tw1={tw1}

.control
set num_threads=1
save v(vdd) i(vsup) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(xlna.dp) v(xlna.dn) v(xlna.sp) v(xlna.sn)
let tpre = ton - 1u
echo "tran: transient"
tran 10p $&tw1 $&tpre 10p
linearize
echo "tran: fit"

* bias settled: over the microsecond before the tone the supply current must move by
* less than 1 % (or 10 uA, so that a dead bias is measured, not voided), else the run is void
let t = time
let early = (t ge tpre) and (t le tpre + 100n)
let late = (t ge ton - 100n) and (t le ton)
let win = (t ge tw0) and (t le tw1)
let tone = (t ge ton)
let idd_early = mean(early*i(vsup))/mean(early)
let idd_late = mean(late*i(vsup))/mean(late)
let idd_win = mean(win*i(vsup))/mean(win)
let drift = abs(idd_late - idd_early)/max(abs(idd_late), 1m)
if drift > 0.01
  echo "error: bias still moving before the tone, supply current drift $&drift"
  quit 1
end
* the tone's share of the supply current, for the record
let idd_tone_pct = 100*(idd_win/idd_late - 1)

* DFT at fin over the window's 100 whole cycles
let w = 2*pi*fin
let vi = v(rfin_p) - v(rfin_n)
let vo = v(rfout_p) - v(rfout_n)
let ai = 2*sqrt(mean(win*vi*cos(w*t))^2 + mean(win*vi*sin(w*t))^2)/mean(win)
let ao = 2*sqrt(mean(win*vo*cos(w*t))^2 + mean(win*vo*sin(w*t))^2)/mean(win)
let gain_db = 20*log10(ao/ai)

* supply power over the window; pair V_DS peak once the tone is on
let power_mw = 1e3*mean(win*v(vdd)*(-i(vsup)))/mean(win)
let vdsp = tone*(v(xlna.dp) - v(xlna.sp))
let vdsn = tone*(v(xlna.dn) - v(xlna.sn))
let vds_max_v = max(vecmax(vdsp), vecmax(vdsn))

echo "vin_pk_v = $&ai"
echo "gain_db = $&gain_db"
echo "power_mw = $&power_mw"
echo "vds_max_v = $&vds_max_v"
echo "idd_tone_pct = $&idd_tone_pct"
.endc

.end

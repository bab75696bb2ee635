initio-lna two_tone: two-tone IIP3 of the whole LNA on transistors

.include $ROOT/benches/lna_fixture.spice

* tones: f1 and f2, each of pav_dbm available from the 100 ohm differential source
.param f1={band_fc} f2={f1+20e6} pav_dbm=-35
.param vemf={sqrt(16*rs*1e-3*10**(pav_dbm/10))}
* timing: 50 ns for the match and tanks to settle, then one 50 ns period of the 20 MHz spacing.
* The products still drift slowly after that: windows from 100 or 200 ns move the IIP3 by up to
* 0.1 dB at -45 dBm a tone and 0.04 dB at -35 dBm.
.param tw0=50n tw1=100n

* supply: the run starts from the operating point with no ramp; the startup bench shows the start-up
.param ramp=0

* differential source: each tone's EMF vemf peak across 2 x 50 ohm, zero DC, on from t = 0
VSP1 SRCP SRCP2 SIN(0 {vemf/2} {f1} 0 0 0)
VSP2 SRCP2 0 SIN(0 {vemf/2} {f2} 0 0 0)
VSN1 SRCN SRCN2 SIN(0 {vemf/2} {f1} 0 0 180)
VSN2 SRCN2 0 SIN(0 {vemf/2} {f2} 0 0 180)

.csparam f1={f1} f2={f2} tw0={tw0} tw1={tw1}

.control
set num_threads=1
* levels in dBm below 0, rising; the headline IIP3 is the lowest level's. At 10 ps the IM3 falls
* 3 dB per dB down to -65 dBm a tone (its floor lies near -210 dBV), and 5 ps moves the IIP3 by
* under 0.1 dB.
set levels = ( 55 45 40 35 30 25 20 )
set headline = 55
set last = 20
foreach lvl $levels
  alterparam pav_dbm = -$lvl
  reset
  save v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(xlna.dp) v(xlna.dn) v(xlna.sp) v(xlna.sn) i(vsup)
  echo "two_tone: -$lvl dBm a tone"
  * Keep the default tolerances: a tighter reltol lets the error control cut steps in time with
  * the signal, and twotone.ctl then refuses the run.
  tran 10p $&tw1 0 10p
  rusage time tranpoints
  set im_simplot = $curplot
  * a dead bias at the operating point voids the run
  let idd_op_ma = 0
  let idd_op_ma = -1e3*i(vsup)[0]
  let idd_ok = 0
  let idd_ok = idd_op_ma ge 1
  if idd_ok = 0
    echo "Error: two_tone: the operating point draws $&idd_op_ma mA; the bias has not started"
    quit 1
  end
  set idd_op_ma = "$&idd_op_ma"
  unlet idd_op_ma idd_ok
  linearize

  * inputs of twotone.ctl, on the uniform grid; the IM3 it takes is the worse of the two products
  let im_f1 = f1
  let im_f2 = f2
  let im_tw0 = tw0
  let im_tw1 = tw1
  let im_pin_dbm = -$lvl
  let im_vin = v(rfin_p) - v(rfin_n)
  let im_vout = v(rfout_p) - v(rfout_n)
  let im_vdsp = v(xlna.dp) - v(xlna.sp)
  let im_vdsn = v(xlna.dn) - v(xlna.sn)
  set im_tag = m$lvl
  if $lvl = $headline
    set im_headline
  end
  if $lvl = $last
    set im_final
  end
  source $ROOT/benches/twotone.ctl
end
echo "idd_op_ma = $idd_op_ma"
.endc

.end

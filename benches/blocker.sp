LNA device voltages under an out-of-band blocker

.include $ROOT/benches/lna_fixture.spice

* blocker: peak EMF across both sides for pbl_dbm available into 2 rs. 1.9 GHz is the nearest
* strong out-of-band signal (a cellular uplink from the same handset), and the drain tanks, tuned
* to 2.43 GHz with a low Q, pass it with little loss; 5 GHz reaches the drains far weaker.
.param fbl=1.9e9 pbl_dbm=0
.param vemf={sqrt(16*rs*1e-3*10**(pbl_dbm/10))}
* timing: the blocker starts at full amplitude from the operating point, the worst edge; 150 ns
* cover the gate bias's settling through R_B (about 90 ns)
.param tstop=150n
* the supply stands at vdd from the operating point on
.param ramp=0

* differential source: EMF vemf peak across 2 x rs, zero DC
VSRCP SRCP 0 DC 0 SIN(0 {vemf/2} {fbl} 0 0 0)
VSRCN SRCN 0 DC 0 SIN(0 {vemf/2} {fbl} 0 0 180)

.csparam tstop={tstop} en={en}

.control
set num_threads=1
op
let idd_op_ma = -1000*i(vsup)
echo "idd_op_ma = $&idd_op_ma"
* A dead reference stresses nothing; with EN low (en = 0) the bias is off on purpose, and the
* switches of lna_bias hold every line of it
if (idd_op_ma lt 1) and (en gt 0.5)
  echo "Error: blocker: the operating point has a dead bias, $&idd_op_ma mA"
  quit 1
end

echo "blocker: transient"
tran 10p $&tstop 0 10p
* log the run time and step count
rusage time tranpoints
echo "blocker: measure"

* inputs of stressmeas.ctl: the pair, every device of lna_bias with the replica, the P side's
* follower (buf1) and sink (buf2), lna_step's switch and inverter, and lna_step_in's switch
let st_t0 = 0
let st_vdsp = v(xlna.dp) - v(xlna.sp)
let st_vdsn = v(xlna.dn) - v(xlna.sn)
let st_vgs_mn1 = v(xlna.xbias.ng)
let st_vds_mn1 = v(xlna.xbias.ng)
let st_vgs_mn2 = v(xlna.xbias.ng) - v(xlna.xbias.ns)
let st_vds_mn2 = v(xlna.xbias.pg) - v(xlna.xbias.ns)
let st_vgs_mp3 = v(xlna.xbias.pg) - v(vdd)
let st_vds_mp3 = v(xlna.xbias.pg) - v(vdd)
let st_vgs_mp4 = v(xlna.xbias.pg) - v(vdd)
let st_vds_mp4 = v(xlna.xbias.ng) - v(vdd)
let st_vgs_mp5 = v(xlna.xbias.pg) - v(vdd)
let st_vds_mp5 = v(xlna.drep) - v(vdd)
let st_vgs_mp6 = v(xlna.xbias.pg) - v(vdd)
let st_vds_mp6 = v(xlna.nbias) - v(vdd)
let st_vgs_mn7 = v(xlna.nbias)
let st_vds_mn7 = v(xlna.nbias)
let st_vgs_mn8 = v(xlna.nbias)
let st_vds_mn8 = v(xlna.vrepf)
let st_vgs_mf = v(xlna.drep) - v(xlna.vrepf)
let st_vds_mf = v(vdd) - v(xlna.vrepf)
let st_vgs_msp = v(xlna.nbias) - v(xlna.xbias.se)
let st_vds_msp = v(xlna.xbias.sh) - v(xlna.xbias.se)
let st_vgs_msc = v(xlna.xbias.ng) - v(xlna.xbias.sh)
let st_vds_msc = v(xlna.xbias.su) - v(xlna.xbias.sh)
let st_vgs_msd = v(xlna.xbias.ng)
let st_vds_msd = v(xlna.xbias.su)
let st_vgs_ms = v(xlna.xbias.su)
let st_vds_ms = v(xlna.xbias.pg)
let st_vgs_mr = v(xlna.vrep)
let st_vds_mr = v(xlna.drep)
let st_vgs_mp7 = v(xlna.xbias.pg) - v(vdd)
let st_vds_mp7 = v(xlna.xbias.vf) - v(vdd)
let st_vgs_mv = v(xlna.xbias.vr)
let st_vds_mv = v(xlna.xbias.vf)
let st_vgs_mp8 = v(xlna.xbias.pv) - v(vdd)
let st_vds_mp8 = v(xlna.xbias.pv) - v(vdd)
let st_vgs_mvf = v(xlna.xbias.vfg) - v(xlna.xbias.vr)
let st_vds_mvf = v(xlna.xbias.pv) - v(xlna.xbias.vr)
let st_vgs_mp9 = v(xlna.xbias.pv) - v(vdd)
let st_vds_mp9 = v(xlna.nbias) - v(vdd)
let st_vgs_mip = v(en) - v(vdd)
let st_vds_mip = v(xlna.xbias.enb) - v(vdd)
let st_vgs_min = v(en)
let st_vds_min = v(xlna.xbias.enb)
let st_vgs_mpg = v(en) - v(vdd)
let st_vds_mpg = v(xlna.xbias.pg) - v(vdd)
let st_vgs_mng = v(xlna.xbias.enb)
let st_vds_mng = v(xlna.xbias.ng)
let st_vgs_mdr = v(xlna.xbias.enb)
let st_vds_mdr = v(xlna.drep)
let st_vgs_mvr = v(xlna.xbias.enb)
let st_vds_mvr = v(xlna.vrepf)
let st_vgs_mnb = v(xlna.xbias.enb)
let st_vds_mnb = v(xlna.nbias)
let st_vgs_mse = v(xlna.xbias.enb) - v(vdd)
let st_vds_mse = v(xlna.xbias.se) - v(vdd)
let st_vgs_msu = v(xlna.xbias.enb)
let st_vds_msu = v(xlna.xbias.su)
let st_vgs_mpv = v(en) - v(vdd)
let st_vds_mpv = v(xlna.xbias.pv) - v(vdd)
let st_vgs_mvfd = v(xlna.xbias.enb)
let st_vds_mvfd = v(xlna.xbias.vf)
let st_vgs_mvrd = v(xlna.xbias.enb)
let st_vds_mvrd = v(xlna.xbias.vr)
let st_vgs_buf1 = v(xlna.dp) - v(rfout_p)
let st_vds_buf1 = v(vdd) - v(rfout_p)
let st_vgs_buf2 = v(xlna.nbias)
let st_vds_buf2 = v(rfout_p)
* the pair's P and N sides and the P side's follower and sink, each also read from its drain end
* (name ending in r: its V_GS there is V_GD)
let st_vgs_pairp = v(xlna.gp) - v(xlna.sp)
let st_vds_pairp = v(xlna.dp) - v(xlna.sp)
let st_vgs_pairpr = v(xlna.gp) - v(xlna.dp)
let st_vds_pairpr = v(xlna.sp) - v(xlna.dp)
let st_vgs_pairn = v(xlna.gn) - v(xlna.sn)
let st_vds_pairn = v(xlna.dn) - v(xlna.sn)
let st_vgs_pairnr = v(xlna.gn) - v(xlna.dn)
let st_vds_pairnr = v(xlna.sn) - v(xlna.dn)
let st_vgs_buf1r = v(xlna.dp) - v(vdd)
let st_vds_buf1r = v(rfout_p) - v(vdd)
let st_vgs_buf2r = v(xlna.nbias) - v(rfout_p)
let st_vds_buf2r = -v(rfout_p)
* lna_step: the switch M1 (a pfet from SA to SB, each behind R_S/2 from DP and DN, gate on STEPB),
* read from each end, and its gate inverter M2 (pfet) and M3 (nfet) from STEP
let st_vgs_stepm1 = v(xlna.xstep.stepb) - v(xlna.xstep.sa)
let st_vds_stepm1 = v(xlna.xstep.sb) - v(xlna.xstep.sa)
let st_vgs_stepm1r = v(xlna.xstep.stepb) - v(xlna.xstep.sb)
let st_vds_stepm1r = v(xlna.xstep.sa) - v(xlna.xstep.sb)
let st_vgs_stepm2 = v(step) - v(vdd)
let st_vds_stepm2 = v(xlna.xstep.stepb) - v(vdd)
let st_vgs_stepm3 = v(step)
let st_vds_stepm3 = v(xlna.xstep.stepb)
let st_vgs_stepinm1 = v(xlna.xstepin.g) - v(xlna.xstepin.xb)
let st_vds_stepinm1 = v(xlna.xstepin.xa) - v(xlna.xstepin.xb)
let st_vgs_stepinm1r = v(xlna.xstepin.g) - v(xlna.xstepin.xa)
let st_vds_stepinm1r = v(xlna.xstepin.xb) - v(xlna.xstepin.xa)
set st_devices = ( mn1 mn2 mp3 mp4 mp5 mp6 mn7 mn8 mf msp msc msd ms mr mp7 mv mp8 mvf mp9 mip min mpg mng mdr mvr mnb mse msu mpv mvfd mvrd buf1 buf2 pairp pairpr pairn pairnr buf1r buf2r stepm1 stepm1r stepm2 stepm3 stepinm1 stepinm1r )
source $ROOT/benches/stressmeas.ctl
.endc

.end

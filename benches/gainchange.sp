initio-lna gainchange: output settling and device voltages when STEP toggles with a tone present

.include $ROOT/benches/lna_fixture.spice

* tone: peak EMF across both sides for pav_dbm available into 2 rs. -15 dBm is an in-band signal
* that a radio switches gain for: 0.5 dB below the largest at which the high-gain mode keeps every
* device within 1.95 V at ff_cold (the pair's V_DS: 1.932 V; 1.949 V at -14.5 dBm on the first step
* cell)
.param fin={band_fc} pav_dbm=-15
.param vemf={sqrt(16*rs*1e-3*10**(pav_dbm/10))}
* one edge a run: STEP starts at step (0 high gain, 1 low gain) and takes the other level at step_at
.param step_to={1-step}
* timing: the supply stands at vdd from the operating point on; the tone starts at full amplitude at
* t = 0 and the STEP edge comes tpre later, after the 20 ns span in which the tone must be flat (the
* tone rings up within 10 ns); tpost after the edge reads settling times up to 160 ns before the
* 20 ns final span, where the envelope must be flat, and keeps one run within 3 minutes on a busy
* machine
.param ramp=0
.param tpre=30n tpost=180n
.param step_at={tpre} tstop={tpre+tpost}
* the step: a 28th of a tone cycle (14.64 ps), whose samples miss a peak by at most 0.7 % of the
* swing's amplitude (2 mV on the pair's drains at ff_cold); the tone is on throughout, so the whole
* run takes it, about 14,400 steps
.param tstep={1/(28*fin)}

* differential source: EMF vemf peak across 2 x rs, zero DC
VSRCP SRCP 0 DC 0 SIN(0 {vemf/2} {fin} 0 0 0)
VSRCN SRCN 0 DC 0 SIN(0 {vemf/2} {fin} 0 0 180)

.csparam fin={fin} step_at={step_at} tstop={tstop} tstep={tstep}

.control
set num_threads=1
save v(vdd) i(vsup) v(rfout_p) v(rfout_n) v(xlna.gp) v(xlna.gn) v(xlna.dp) v(xlna.dn) v(xlna.sp) v(xlna.sn) v(xlna.nbias) v(xlna.xstep.stepb) v(xlna.xstep.sa) v(xlna.xstep.sb) v(xlna.xstepin.g) v(xlna.xstepin.xa) v(xlna.xstepin.xb)
op
let gc_idd_ma = -1000*i(vsup)
echo "gainchange: operating point $&gc_idd_ma mA"
* A dead reference shows no gain change.
if gc_idd_ma lt 1
  echo "Error: gainchange: the operating point has a dead bias, $&gc_idd_ma mA"
  quit 1
end

echo "gainchange: transient"
tran $&tstep $&tstop 0 $&tstep
* log the run time and step count
rusage time tranpoints
echo "gainchange: measure"

* inputs of gainmeas.ctl
let gm_fin = fin
let gm_edge = step_at
let gm_vout = v(rfout_p) - v(rfout_n)
* the pair, both sides
let gm_vgs_pair_p = v(xlna.gp) - v(xlna.sp)
let gm_vds_pair_p = v(xlna.dp) - v(xlna.sp)
let gm_vgd_pair_p = v(xlna.gp) - v(xlna.dp)
let gm_vgs_pair_n = v(xlna.gn) - v(xlna.sn)
let gm_vds_pair_n = v(xlna.dn) - v(xlna.sn)
let gm_vgd_pair_n = v(xlna.gn) - v(xlna.dn)
* the followers (lna_buf M1, drain on VDD) and their sinks (M2, source on VSS), both sides
let gm_vgs_buf_p_m1 = v(xlna.dp) - v(rfout_p)
let gm_vds_buf_p_m1 = v(vdd) - v(rfout_p)
let gm_vgd_buf_p_m1 = v(xlna.dp) - v(vdd)
let gm_vgs_buf_n_m1 = v(xlna.dn) - v(rfout_n)
let gm_vds_buf_n_m1 = v(vdd) - v(rfout_n)
let gm_vgd_buf_n_m1 = v(xlna.dn) - v(vdd)
let gm_vgs_buf_p_m2 = v(xlna.nbias)
let gm_vds_buf_p_m2 = v(rfout_p)
let gm_vgd_buf_p_m2 = v(xlna.nbias) - v(rfout_p)
let gm_vgs_buf_n_m2 = v(xlna.nbias)
let gm_vds_buf_n_m2 = v(rfout_n)
let gm_vgd_buf_n_m2 = v(xlna.nbias) - v(rfout_n)
* the step switch (lna_step M1, a pfet from SA to SB, each behind R_S/2 from DP and DN, gate on STEPB)
let gm_vgs_step_m1 = v(xlna.xstep.stepb) - v(xlna.xstep.sa)
let gm_vds_step_m1 = v(xlna.xstep.sb) - v(xlna.xstep.sa)
let gm_vgd_step_m1 = v(xlna.xstep.stepb) - v(xlna.xstep.sb)
* the input step switch (lna_step_in M1, an nfet from XA to XB, each behind R/2 from the pins, gate on G)
let gm_vgs_stepin_m1 = v(xlna.xstepin.g) - v(xlna.xstepin.xb)
let gm_vds_stepin_m1 = v(xlna.xstepin.xa) - v(xlna.xstepin.xb)
let gm_vgd_stepin_m1 = v(xlna.xstepin.g) - v(xlna.xstepin.xa)
set gm_devices = ( pair_p pair_n buf_p_m1 buf_n_m1 buf_p_m2 buf_n_m2 step_m1 stepin_m1 )
source $ROOT/benches/gainmeas.ctl
.endc

.end

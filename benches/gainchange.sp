initio-lna gainchange: output settling and device voltages when STEP toggles with a tone present

.include $ROOT/benches/lna_fixture.spice

* tone: peak EMF across both sides for pav_dbm available into 2 rs
.param fin={band_fc} pav_dbm=-25
.param vemf={sqrt(16*rs*1e-3*10**(pav_dbm/10))}
* one edge a run: STEP starts at step (0 high gain, 1 low gain) and takes the other level at step_at
.param step_to={1-step}
* timing: the supply stands at vdd from the operating point on; the tone starts at full amplitude at
* t = 0 and the STEP edge comes tpre later; tpost after the edge holds the 200 ns budget and the 20 ns
* final span
.param ramp=0
.param tpre=50n tpost=230n
.param step_at={tpre} tstop={tpre+tpost}

* differential source: EMF vemf peak across 2 x rs, zero DC
VSRCP SRCP 0 DC 0 SIN(0 {vemf/2} {fin} 0 0 0)
VSRCN SRCN 0 DC 0 SIN(0 {vemf/2} {fin} 0 0 180)

.csparam fin={fin} step_at={step_at} tstop={tstop}

.control
set num_threads=1
save v(vdd) i(vsup) v(rfout_p) v(rfout_n) v(xlna.gp) v(xlna.gn) v(xlna.dp) v(xlna.dn) v(xlna.sp) v(xlna.sn) v(xlna.nbias)
op
let gc_idd_ma = -1000*i(vsup)
echo "gainchange: operating point $&gc_idd_ma mA"
* A dead reference shows no gain change.
if gc_idd_ma lt 1
  echo "Error: gainchange: the operating point has a dead bias, $&gc_idd_ma mA"
  quit 1
end

* the whole run at the 10 ps step, since the tone is on throughout
echo "gainchange: transient"
tran 10p $&tstop 0 10p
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
set gm_devices = ( pair_p pair_n buf_p_m1 buf_n_m1 buf_p_m2 buf_n_m2 )
source $ROOT/benches/gainmeas.ctl
.endc

.end

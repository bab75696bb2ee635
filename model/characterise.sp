LNA model characterisation: operating point, AC, noise and single tones at 2.44 GHz
* scripts/characterise.tcl runs this deck with the corner's models and signoff's cells included before
* it, and fits what it prints.

.include $ROOT/benches/lna_fixture.spice

* supply at vdd from t = 0: each tone starts from the operating point
.param ramp=0
* tone at fin; each transient settles tsettle, then holds cycles whole cycles on a tstep grid
.param fin={band_fc} tsettle=15n cycles=24 tstep=5p
.csparam fin={fin} rs={rs} tw0={tsettle} tw1={tsettle+cycles/fin} tstep={tstep}

* floating differential source: EMF across both source resistors, which are noiseless, so the 290 K
* source noise is left out of the input noise; the tone's amplitude is set by alter
VT SRCP SRCN DC 0 AC 1 SIN(0 1e-3 {fin} 0 0 0)

.control
set num_threads=1
echo "setup: fin = $&fin rs = $&rs"
op
let idd_ma = -1000*i(vsup)
echo "op: idd_ma = $&idd_ma"

ac lin 1 $&fin $&fin
let ac_g = v(rfout_p, rfout_n)/v(rfin_p, rfin_n)
let ac_re = real(ac_g)
let ac_im = imag(ac_g)
echo "ac: re = $&ac_re im = $&ac_im"

noise v(rfout_p, rfout_n) VT lin 1 $&fin $&fin 1
setplot noise1
let en = inoise_spectrum
echo "noise: en = $&en"

* single tones of this available power from the operating point; the window holds whole cycles after
* the settling time
foreach level -40 -34 -28 -24 -21 -18
  let amp = sqrt(16*rs*1e-3*10^($level/10))
  alter @vt[sin] = [ 0 $&amp $&fin 0 0 0 ]
  * settle at a coarse step, then the last nanosecond before the window and the window at tstep;
  * the inputs of twopart.ctl go to the constants, which every plot sees
  setplot const
  let tp_step = tstep
  let tp_stop = tw1
  let tp_start = 0
  let tp_switch = tw0 - 1n
  let tp_ton = tw0
  source $ROOT/benches/twopart.ctl
  linearize v(srcp) v(srcn) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(xlna.dp) v(xlna.dn) v(xlna.sp) v(xlna.sn)
  let t = time
  let win = t ge tw0
  let w = 2*pi*fin
  let cs = win*cos(w*t)
  let sn = -win*sin(w*t)
  let nw = mean(win)*length(win)
  let mw = mean(win)
  let ve = v(srcp) - v(srcn)
  let vp = v(rfin_p) - v(rfin_n)
  let vo = v(rfout_p) - v(rfout_n)
  let e_re = 2*mean(ve*cs)/mw
  let e_im = 2*mean(ve*sn)/mw
  let p_re = 2*mean(vp*cs)/mw
  let p_im = 2*mean(vp*sn)/mw
  let o_re = 2*mean(vo*cs)/mw
  let o_im = 2*mean(vo*sn)/mw
  let vds = max(vecmax(v(xlna.dp) - v(xlna.sp)), vecmax(v(xlna.dn) - v(xlna.sn)))
  echo "tone: level = $level emf = $&e_re $&e_im pin = $&p_re $&p_im out = $&o_re $&o_im vds = $&vds points = $&nw"
  destroy
end
.endc
.end

Two tones: compressive cubic, two levels 5 dB apart
* a1 = 4, a3 = -400/3: small-signal IIP3 4/3 a1/|a3| = 0.04 V^2 peak, 0.2 mW, -6.99 dBm; vds_max 1.5 V (P)
.param pin=-27 k2=1 a1=4 a2=3 a3={-400/3} vdsp_pk=1.5 vdsn_pk=1.4
.include $ROOT/tests/cases/two_tone_cubic.spice
.control
foreach lvl 32 27
  alterparam pin = -$lvl
  reset
  tran 5p 60n 0 5p
  set im_simplot = $curplot
  linearize
  let im_f1 = 2.44e9
  let im_f2 = 2.46e9
  let im_tw0 = 10n
  let im_tw1 = 60n
  let im_pin_dbm = -$lvl
  let im_vin = v(ip) - v(in)
  let im_vout = v(op) - v(on)
  let im_vdsp = v(dsp)
  let im_vdsn = v(dsn)
  set im_tag = m$lvl
  if $lvl = 32
    set im_headline
  else
    set im_final
  end
  source $ROOT/benches/twotone.ctl
end
.endc
.end

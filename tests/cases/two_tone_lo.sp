Two tones: tone 1 the larger, so 2 f1 - f2 is the larger product
* k2 = 2/3: products 3/4 |a3| A1^2 A2 (low) and 3/4 |a3| A1 A2^2 (high), 3.52 dB apart
.param pin=-27 k2={2/3} a1=4 a2=3 a3={-400/3} vdsp_pk=1.5 vdsn_pk=1.4
.include $ROOT/tests/cases/two_tone_cubic.spice
.control
tran 5p 60n 0 5p
set im_simplot = $curplot
linearize
let im_f1 = 2.44e9
let im_f2 = 2.46e9
let im_tw0 = 10n
let im_tw1 = 60n
let im_pin_dbm = -27
let im_vin = v(ip) - v(in)
let im_vout = v(op) - v(on)
let im_vdsp = v(dsp)
let im_vdsn = v(dsn)
set im_tag = m27
set im_headline
set im_final
source $ROOT/benches/twotone.ctl
.endc
.end

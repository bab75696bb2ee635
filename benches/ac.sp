LNA small-signal gain, pins to mixer load

.include $ROOT/benches/lna_fixture.spice

* differential source, 0.5 V a side
VSRCP SRCP 0 dc 0 ac 0.5
VSRCN SRCN 0 dc 0 ac 0.5 180

.control
set num_threads=1
op
let idd_op_ma = -1000 * i(vsup)
let vout_op_v = v(rfout_p)
echo "idd_op_ma = $&idd_op_ma"
echo "vout_op_v = $&vout_op_v"

ac lin 301 1e9 4e9
let gain = db(v(rfout_p, rfout_n) / v(rfin_p, rfin_n))
meas ac gain_db find gain at=$&band_fc

* find the gain peak
let peak = vecmax(gain)
let index = 0
let k = 0
while k < length(gain)
  if gain[k] >= peak
    let index = k
  end
  let k = k + 1
end
let peak_ghz = frequency[index] / 1e9
echo "peak_gain_db = $&peak"
echo "peak_freq_ghz = $&peak_ghz"

* the gain step: STEP high through its driver, gain at the band centre
set gain_high = "$&gain_db"
* the same gain from the source's EMF: a step that shunts the input pins lowers the pins' voltage too
let gain_src = db(v(rfout_p, rfout_n) / v(srcp, srcn))
meas ac gain_src_db find gain_src at=$&band_fc
set gain_src_high = "$&gain_src_db"
alter vstepi dc = 0
ac lin 1 $&band_fc $&band_fc
let gain_low = db(v(rfout_p, rfout_n) / v(rfin_p, rfin_n))
let step = $gain_high - gain_low
echo "gain_low_db = $&gain_low"
echo "step_db = $&step"
let step_src = $gain_src_high - db(v(rfout_p, rfout_n) / v(srcp, srcn))
echo "step_src_db = $&step_src"
.endc
.end

LNA datasheet curves: gain, noise figure, S11 and stability

.include $ROOT/benches/lna_fixture.spice
.include $ROOT/benches/sp_ports.spice

* noiseless differential source EMF for .ac and .noise, across the fixture's source resistors
* Each port's block is altered to 1e-24 F (open) for .ac and .noise, and the source resistors to
* 1e12 ohm for .sp, so that one circuit serves both: each analysis sees the terminations of its bench.
Vin SRCP SRCN dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let idd_op_ma = -1000 * i(vsup)
let vout_op_v = v(rfout_p)
echo "idd_op_ma = $&idd_op_ma"
echo "vout_op_v = $&vout_op_v"

* ---- source in place, ports open: gain and noise ----
alter cb1 = 1e-24
alter cb2 = 1e-24
alter cb3 = 1e-24
alter cb4 = 1e-24

* gain, pins to load, 1-4 GHz
ac lin 301 1e9 4e9
set curves_ac = $curplot
let gain_db = db(v(rfout_p, rfout_n) / v(rfin_p, rfin_n))
let g_ok = 0
let g_ok = vecmax((gain_db ne gain_db) or (abs(gain_db) gt 1e200)) = 0
if g_ok = 0
  echo "Error: curves_rf: the gain holds a NaN or infinity"
  quit 1
end
wrdata curves_gain.txt gain_db

* noise, 2.2-2.7 GHz
noise v(RFOUT_P,RFOUT_N) Vin lin 51 2.2g 2.7g
set rfmeas_noise = noise1

* gain in the low-gain mode: STEP high through its driver, then back
let stepi_dc = @vstepi[dc]
set stepi_dc = "$&stepi_dc"
alter vstepi dc = 0
ac lin 301 1e9 4e9
set curves_ac_low = $curplot
let gain_low_db = db(v(rfout_p, rfout_n) / v(rfin_p, rfin_n))
let g_ok = 0
let g_ok = vecmax((gain_low_db ne gain_low_db) or (abs(gain_low_db) gt 1e200)) = 0
if g_ok = 0
  echo "Error: curves_rf: the low-gain mode's gain holds a NaN or infinity"
  quit 1
end
wrdata curves_gain_low.txt gain_low_db
alter vstepi dc = $stepi_dc

* ---- ports in place, source open: S-parameters ----
alter cb1 = 10n
alter cb2 = 10n
alter cb3 = 10n
alter cb4 = 10n
alter rsp = 1e12
alter rsn = 1e12
* A log sweep stops short of its end, so it runs past 20 GHz; rfmeas.ctl keeps 10 MHz-20 GHz.
* 200 points a decade, five times the sp bench's, resolve the match's dip for the plot.
sp dec 200 10meg 25g
set rfmeas_wide = $curplot

* NF, mu and mu_cm from the measurement code of the benches
source $ROOT/benches/rfmeas.ctl
set curves_meas = $curplot

* ---- figures of the gain curve ----
setplot $curves_ac
let g_n = length(gain_db)
let g_f = real(frequency)
let g_peak = vecmax(gain_db)
let g_k = vecmax(vector(g_n) * (gain_db ge g_peak))
let gain_peak_db = g_peak
let gain_peak_ghz = g_f[g_k] / 1e9
let g_k = vecmax(vector(g_n) * (g_f le band_fc * (1 + 1e-9)))
let g_w = (band_fc - g_f[g_k]) / (g_f[g_k + 1] - g_f[g_k])
let gain_2g44_db = gain_db[g_k] + g_w * (gain_db[g_k + 1] - gain_db[g_k])
echo "gain_points = $&g_n"
echo "gain_peak_db = $&gain_peak_db"
echo "gain_peak_ghz = $&gain_peak_ghz"
echo "gain_2g44_db = $&gain_2g44_db"
set g_k = "$&g_k"
set g_w = "$&g_w"
setplot $curves_ac_low
let gain_low_2g44_db = gain_low_db[$g_k] + $g_w * (gain_low_db[$g_k + 1] - gain_low_db[$g_k])
echo "gain_low_2g44_db = $&gain_low_2g44_db"

* ---- noise figure curve ----
setplot new
let freq_hz = {$curves_meas}.n_f
let nf_db = {$curves_meas}.n_db
setscale freq_hz
let n_n = length(nf_db)
let n_k = vecmax(vector(n_n) * (freq_hz le band_fc * (1 + 1e-9)))
let n_w = (band_fc - freq_hz[n_k]) / (freq_hz[n_k + 1] - freq_hz[n_k])
let nf_2g44_db = nf_db[n_k] + n_w * (nf_db[n_k + 1] - nf_db[n_k])
echo "nf_points = $&n_n"
echo "nf_2g44_db = $&nf_2g44_db"
wrdata curves_nf.txt nf_db

* ---- S11, mu and mu_cm, 10 MHz-20 GHz ----
setplot new
let w_f = {$curves_meas}.w_f
let w_in = {$curves_meas}.w_in
let w_n = length(w_f)
let w_k = vecmax(vector(w_n) * w_in)
let w_ok = 0
let w_ok = (w_in[0] = 1) and (abs(mean(w_in) * w_n - w_k - 1) lt 0.5)
if w_ok = 0
  echo "Error: curves_rf: the wide sweep's points in 10 MHz-20 GHz do not start at its first point"
  quit 1
end
let freq_hz = w_f[0, w_k]
let s11_db = 20 * log10(abs({$curves_meas}.w_dd11[0, w_k]) + 1e-15)
let mu = {$curves_meas}.w_mu[0, w_k]
let mu_cm = {$curves_meas}.w_mucm[0, w_k]
setscale freq_hz
let wide_points = w_k + 1
let s_min = vecmin(s11_db)
let s_k = vecmax(vector(wide_points) * (s11_db le s_min))
let s11_min_db = s_min
let s11_min_ghz = freq_hz[s_k] / 1e9
echo "wide_points = $&wide_points"
echo "s11_min_db = $&s11_min_db"
echo "s11_min_ghz = $&s11_min_ghz"
wrdata curves_wide.txt s11_db mu mu_cm
.endc
.end

*ng_script
* RF measurement
.control

* results in a plot of their own
setplot new
set rfmeas_out = $curplot
let rf_roles = $?rfmeas_band + $?rfmeas_wide + $?rfmeas_noise
if rf_roles = 0
  echo "Error: rfmeas: no plot named; set rfmeas_band, rfmeas_wide or rfmeas_noise before sourcing"
  quit 1
end

* the band from the deck: .csparam band_lo, band_hi and band_fc (benches/lna_fixture.spice gives them)
let rf_band = 0
let rf_band = length(band_lo) + length(band_hi) + length(band_fc)
if rf_band ne 3
  echo "Error: rfmeas: no band; the deck must give band_lo, band_hi and band_fc by .csparam"
  quit 1
end
let rf_flo = band_lo
let rf_fhi = band_hi
let rf_fc = band_fc
if (rf_flo le 0) or (rf_flo ge rf_fc) or (rf_fc ge rf_fhi)
  echo "Error: rfmeas: the band $&rf_flo, $&rf_fc, $&rf_fhi Hz is not low, centre, high"
  quit 1
end

* range and noise constants
let rf_wlo = 10e6
let rf_whi = 20e9
let rf_tol = 1e-9
let rf_floor = 1e-15
let rf_kb = 1.380649e-23
let rf_t0 = 290
let rf_rs = 100

* ---- band: Sdd11 over the band, Sdd12 and Sdd21 at its centre ----
if $?rfmeas_band
  set rf_p = $rfmeas_band
  let b_f = real({$rf_p}.frequency)
  let b_n = 0
  let b_n = length(b_f)
  if b_n lt 2
    echo "Error: rfmeas: plot $rfmeas_band has no frequency sweep of two points or more"
    quit 1
  end
  let b_ok = 0
  let b_ok = (b_f[0] le rf_flo*(1+rf_tol)) and (b_f[b_n-1] ge rf_fhi*(1-rf_tol))
  if b_ok = 0
    echo "Error: rfmeas: plot $rfmeas_band does not sweep the band, $&rf_flo to $&rf_fhi Hz"
    quit 1
  end
  let b_in = (b_f ge rf_flo*(1-rf_tol)) and (b_f le rf_fhi*(1+rf_tol))
  if vecmax(b_in) = 0
    echo "Error: rfmeas: plot $rfmeas_band has no point in the band"
    quit 1
  end
* mixed mode, pairs (1,2) in and (3,4) out
  let b_dd11 = ({$rf_p}.s_1_1 - {$rf_p}.s_1_2 - {$rf_p}.s_2_1 + {$rf_p}.s_2_2)/2
  let b_dd12 = ({$rf_p}.s_1_3 - {$rf_p}.s_1_4 - {$rf_p}.s_2_3 + {$rf_p}.s_2_4)/2
  let b_dd21 = ({$rf_p}.s_3_1 - {$rf_p}.s_3_2 - {$rf_p}.s_4_1 + {$rf_p}.s_4_2)/2
  let b_m11 = 20*log10(abs(b_dd11) + rf_floor)
  let b_m12 = 20*log10(abs(b_dd12) + rf_floor)
  let b_m21 = 20*log10(abs(b_dd21) + rf_floor)
  let b_ok = 0
  let b_ok = vecmax((b_m11 ne b_m11) or (b_m12 ne b_m12) or (b_m21 ne b_m21)) = 0
  let b_ok = b_ok and (vecmax(abs(b_m11) + abs(b_m12) + abs(b_m21)) lt 1e200)
  if b_ok = 0
    echo "Error: rfmeas: plot $rfmeas_band lacks a four-port S-parameter or holds a NaN or infinity"
    quit 1
  end
* worst point in the band
  let s11_max_db = vecmax(b_in*b_m11 + (b_in - 1)*1e3)
* bracket the centre and interpolate the dB values
  let b_idx = vector(b_n)
  let b_k = vecmax(b_idx*(b_f le rf_fc*(1+rf_tol)))
  if b_k gt b_n - 2
    let b_k = b_n - 2
  end
  let b_w = (rf_fc - b_f[b_k])/(b_f[b_k+1] - b_f[b_k])
  let s12_db = b_m12[b_k] + b_w*(b_m12[b_k+1] - b_m12[b_k])
  let s21_db = b_m21[b_k] + b_w*(b_m21[b_k+1] - b_m21[b_k])
  let b_ok = 0
  let b_ok = (s11_max_db eq s11_max_db) and (s12_db eq s12_db) and (s21_db eq s21_db)
  if b_ok = 0
    echo "Error: rfmeas: plot $rfmeas_band gives no value at the band centre"
    quit 1
  end
end

* ---- wide: mu of the differential and common-mode two-ports, 10 MHz-20 GHz ----
if $?rfmeas_wide
  set rf_p = $rfmeas_wide
  let w_f = real({$rf_p}.frequency)
  let w_n = 0
  let w_n = length(w_f)
  if w_n lt 2
    echo "Error: rfmeas: plot $rfmeas_wide has no frequency sweep of two points or more"
    quit 1
  end
  let w_ok = 0
  let w_ok = (w_f[0] le rf_wlo*(1+rf_tol)) and (w_f[w_n-1] ge rf_whi*(1-rf_tol))
  if w_ok = 0
    echo "Error: rfmeas: plot $rfmeas_wide does not sweep 10 MHz-20 GHz"
    quit 1
  end
  let w_in = (w_f ge rf_wlo*(1-rf_tol)) and (w_f le rf_whi*(1+rf_tol))
  if vecmax(w_in) = 0
    echo "Error: rfmeas: plot $rfmeas_wide has no point in 10 MHz-20 GHz"
    quit 1
  end
* mixed mode, differential
  let w_dd11 = ({$rf_p}.s_1_1 - {$rf_p}.s_1_2 - {$rf_p}.s_2_1 + {$rf_p}.s_2_2)/2
  let w_dd12 = ({$rf_p}.s_1_3 - {$rf_p}.s_1_4 - {$rf_p}.s_2_3 + {$rf_p}.s_2_4)/2
  let w_dd21 = ({$rf_p}.s_3_1 - {$rf_p}.s_3_2 - {$rf_p}.s_4_1 + {$rf_p}.s_4_2)/2
  let w_dd22 = ({$rf_p}.s_3_3 - {$rf_p}.s_3_4 - {$rf_p}.s_4_3 + {$rf_p}.s_4_4)/2
* mixed mode, common
  let w_cc11 = ({$rf_p}.s_1_1 + {$rf_p}.s_1_2 + {$rf_p}.s_2_1 + {$rf_p}.s_2_2)/2
  let w_cc12 = ({$rf_p}.s_1_3 + {$rf_p}.s_1_4 + {$rf_p}.s_2_3 + {$rf_p}.s_2_4)/2
  let w_cc21 = ({$rf_p}.s_3_1 + {$rf_p}.s_3_2 + {$rf_p}.s_4_1 + {$rf_p}.s_4_2)/2
  let w_cc22 = ({$rf_p}.s_3_3 + {$rf_p}.s_3_4 + {$rf_p}.s_4_3 + {$rf_p}.s_4_4)/2
* mu = (1-|S11|^2)/(|S22 - conj(S11) D| + |S12 S21|)
  let w_ddd = w_dd11*w_dd22 - w_dd12*w_dd21
  let w_mu = (1 - abs(w_dd11)^2)/(abs(w_dd22 - conj(w_dd11)*w_ddd) + abs(w_dd12*w_dd21))
  let w_dcc = w_cc11*w_cc22 - w_cc12*w_cc21
  let w_mucm = (1 - abs(w_cc11)^2)/(abs(w_cc22 - conj(w_cc11)*w_dcc) + abs(w_cc12*w_cc21))
  let w_ok = 0
  let w_ok = vecmax((w_mu ne w_mu) or (w_mucm ne w_mucm)) = 0
  let w_ok = w_ok and (vecmax(abs(w_mu) + abs(w_mucm)) lt 1e200)
  if w_ok = 0
    echo "Error: rfmeas: plot $rfmeas_wide lacks a four-port S-parameter or gives a NaN or infinite mu"
    quit 1
  end
* least value in the range
  let mu_min = vecmin(w_in*w_mu + (1 - w_in)*1e200)
  let mu_cm_min = vecmin(w_in*w_mucm + (1 - w_in)*1e200)
  let w_ok = 0
  let w_ok = (abs(mu_min) lt 1e200) and (abs(mu_cm_min) lt 1e200)
  if w_ok = 0
    echo "Error: rfmeas: plot $rfmeas_wide gives no least mu in 10 MHz-20 GHz"
    quit 1
  end
end

* ---- noise: F = 1 + inoise^2/(4 k 290 K 100 ohm) over the band ----
if $?rfmeas_noise
  set rf_p = $rfmeas_noise
  let n_f = real({$rf_p}.frequency)
  let n_n = 0
  let n_n = length(n_f)
  if n_n lt 2
    echo "Error: rfmeas: plot $rfmeas_noise has no frequency sweep of two points or more"
    quit 1
  end
  let n_ok = 0
  let n_ok = (n_f[0] le rf_flo*(1+rf_tol)) and (n_f[n_n-1] ge rf_fhi*(1-rf_tol))
  if n_ok = 0
    echo "Error: rfmeas: plot $rfmeas_noise does not sweep the band, $&rf_flo to $&rf_fhi Hz"
    quit 1
  end
  let n_in = (n_f ge rf_flo*(1-rf_tol)) and (n_f le rf_fhi*(1+rf_tol))
  if vecmax(n_in) = 0
    echo "Error: rfmeas: plot $rfmeas_noise has no point in the band"
    quit 1
  end
* inoise_spectrum is in V/sqrt(Hz) at the input source
  let n_fac = 1 + {$rf_p}.inoise_spectrum^2/(4*rf_kb*rf_t0*rf_rs)
  let n_db = 10*log10(n_fac)
  let n_ok = 0
  let n_ok = vecmax((n_db ne n_db) or (abs(n_db) gt 1e200)) = 0
  if n_ok = 0
    echo "Error: rfmeas: plot $rfmeas_noise lacks inoise_spectrum or holds a NaN or infinity"
    quit 1
  end
  let nf_max_db = vecmax(n_in*n_db + (n_in - 1)*1e3)
  let n_ok = 0
  let n_ok = (nf_max_db eq nf_max_db) and (nf_max_db ge 0)
  if n_ok = 0
    echo "Error: rfmeas: plot $rfmeas_noise gives no noise figure in the band"
    quit 1
  end
end

* ---- figures, once all are known ----
if $?rfmeas_band
  print s11_max_db s12_db s21_db
end
if $?rfmeas_wide
  print mu_min mu_cm_min
end
if $?rfmeas_noise
  print nf_max_db
end
unset rfmeas_band rfmeas_wide rfmeas_noise rf_p
.endc

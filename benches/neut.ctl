*ng_script
* Neutralization residual from the neut fixture
.control
* stop unless the deck named its drain nets
if $?neut_dp = 0
  echo "Error: neut.ctl needs neut_dp and neut_dn, the driven drain nets"
  quit 1
end
if $?neut_dn = 0
  echo "Error: neut.ctl needs neut_dp and neut_dn, the driven drain nets"
  quit 1
end
alter @vdn[acphase] = 180
* differential drive
echo "neut: differential drive"
ac lin 1 $&band_fc $&band_fc
let ip = -i(vagp)
let in = -i(vagn)
let y12dd = ((ip - in)/2) / ((v($neut_dp) - v($neut_dn))/2)
let cdd = -imag(y12dd)/(2*pi*frequency)
let cdd_ff = 1e15*cdd
set neut_dd = $curplot

* common-mode drive
echo "neut: common-mode drive"
alter @vdn[acphase] = 0
ac lin 1 $&band_fc $&band_fc
let ip = -i(vagp)
let in = -i(vagn)
let y12cc = ((ip + in)/2) / ((v($neut_dp) + v($neut_dn))/2)
let ccc = -imag(y12cc)/(2*pi*frequency)
let ccc_ff = 1e15*ccc

let cgd_eff_ff = (ccc_ff + {$neut_dd}.cdd_ff)/2
let cn_eff_ff = (ccc_ff - {$neut_dd}.cdd_ff)/2
let residual_ff = {$neut_dd}.cdd_ff
let residual_pct = 100*residual_ff/cgd_eff_ff
echo "cgd_eff_ff = $&cgd_eff_ff"
echo "cn_eff_ff = $&cn_eff_ff"
echo "residual_ff = $&residual_ff"
echo "residual_pct = $&residual_pct"
.endc

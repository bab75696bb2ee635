initio-lna neut: neutralization residual of the pair at 2.44 GHz
* Design bench, no row. The pair's gates GP/GN and drains DP/DN are nets of the top, reached
* by their flattened names (xlna.gp ...), so the pair is measured in the whole LNA as built:
* its wiring, R_g, followers and bias. Each gate goes to AC ground through a 1 nF capacitor
* and a 0 V ammeter; each drain is driven through 1 nF from an AC source. The capacitors
* keep the DC bias; at 2.44 GHz they are 0.065 ohm.
* Reverse admittance per side, half-circuit convention: Y12 = i_gate,in / v_drain, with
* i_d = (i_p - i_n)/2, v_d = (v_p - v_n)/2 and i_c = (i_p + i_n)/2, v_c = (v_p + v_n)/2.
* Differential drive: -Im(Y12_dd)/w = Cgd_eff - C_N (positive when under-neutralized).
* Common-mode drive:   -Im(Y12_cc)/w = Cgd_eff + C_N.

.include $ROOT/spice/lna.spice

VSUP VDD 0 {vdd}

* input pins terminated as in use, outputs on the mixer load
RSP RFIN_P 0 50
RSN RFIN_N 0 50
XLNA VDD 0 RFIN_P RFIN_N RFOUT_P RFOUT_N lna
CLP RFOUT_P 0 150f
CLN RFOUT_N 0 150f

* gates at AC ground through ammeters
CGP xlna.gp AGP 1n
VAGP AGP 0 DC 0
CGN xlna.gn AGN 1n
VAGN AGN 0 DC 0

* drains driven, differentially first
CDP xlna.dp ADP 1n
VDP ADP 0 DC 0 AC 1 0
CDN xlna.dn ADN 1n
VDN ADN 0 DC 0 AC 1 180

.control
set num_threads=1

* the bias must have started: a zero-current operating point voids the run
echo "neut: operating point"
op
let idd_op_ma = -1e3*i(vsup)
if idd_op_ma < 1
  echo "error: operating point without bias current, $&idd_op_ma mA"
  quit 1
end
echo "idd_op_ma = $&idd_op_ma"

* differential drive
echo "neut: differential drive"
ac lin 1 2.44e9 2.44e9
let ip = -i(vagp)
let in = -i(vagn)
let y12dd = ((ip - in)/2) / ((v(xlna.dp) - v(xlna.dn))/2)
let cdd = -imag(y12dd)/(2*pi*frequency)
let cdd_ff = 1e15*cdd

* common-mode drive
echo "neut: common-mode drive"
alter @vdn[acphase] = 0
ac lin 1 2.44e9 2.44e9
let ip = -i(vagp)
let in = -i(vagn)
let y12cc = ((ip + in)/2) / ((v(xlna.dp) + v(xlna.dn))/2)
let ccc = -imag(y12cc)/(2*pi*frequency)
let ccc_ff = 1e15*ccc

let cgd_eff_ff = (ccc_ff + ac1.cdd_ff)/2
let cn_eff_ff = (ccc_ff - ac1.cdd_ff)/2
let residual_ff = ac1.cdd_ff
let residual_pct = 100*residual_ff/cgd_eff_ff
echo "cgd_eff_ff = $&cgd_eff_ff"
echo "cn_eff_ff = $&cn_eff_ff"
echo "residual_ff = $&residual_ff"
echo "residual_pct = $&residual_pct"
.endc

.end

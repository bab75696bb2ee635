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
.include $ROOT/benches/neut_fixture.spice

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

source $ROOT/benches/neut.ctl
.endc

.end

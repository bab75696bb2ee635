LNA gain and noise figure against the drain shunt R_D

.include $ROOT/benches/lna_fixture.spice

* differential source EMF across both source resistors, floating
Vin SRCP SRCN dc 0 ac 1

.control
set num_threads=1
* R_D is the kit resistor's body plus its head; the body is set for each total
let rhead = @r.xlna.xload.xr2.rhead[resistance]
foreach rd 100 150 200
  let rbody = $rd - rhead
  alter r.xlna.xload.xr2.rbody resistance = $&rbody
  alter r.xlna.xload.xr3.rbody resistance = $&rbody
  ac lin 1 $&band_fc $&band_fc
  let g = 20*log10(abs(v(rfout_p, rfout_n) / v(rfin_p, rfin_n)))
  echo "gain_db_rd$rd = $&g"
  noise v(RFOUT_P,RFOUT_N) Vin lin 1 $&band_fc $&band_fc
  let f = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100)
  let nf = 10 * log10(f)
  echo "nf_db_rd$rd = $&nf"
end
.endc
.end

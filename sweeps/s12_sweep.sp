Differential S12 against C_N

.include $ROOT/benches/lna_fixture.spice
.include $ROOT/benches/sp_ports.spice

.control
set num_threads=1
* keep the drawn value as a variable, since vectors stay in their plot
let cn0 = @c.xlna.xcore.xc1a.c1[capacitance]
set cn0 = "$&cn0"
foreach percent 0 75 100 125 200
  let cn = $percent / 100 * $cn0
  * C_N+ and C_N- are two halves each
  alter c.xlna.xcore.xc1a.c1 capacitance = $&cn
  alter c.xlna.xcore.xc1b.c1 capacitance = $&cn
  alter c.xlna.xcore.xc2a.c1 capacitance = $&cn
  alter c.xlna.xcore.xc2b.c1 capacitance = $&cn
  sp lin 17 $&band_lo $&band_hi
  set rfmeas_band = $curplot
  source $ROOT/benches/rfmeas.ctl
  echo "s12_db_cn$percent = $&s12_db"
end
.endc
.end

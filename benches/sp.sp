LNA S-parameters, match and stability

.include $ROOT/benches/lna_fixture.spice
.include $ROOT/benches/sp_ports.spice

.control
set num_threads=1
* operating point, to compare with the ac bench
op
let idd_op_ma = -1000 * i(vsup)
let vout_op_v = v(rfout_p)
print idd_op_ma vout_op_v

* band for S11 and S12, wide for mu
* A log sweep stops short of its end, so it runs past 20 GHz; rfmeas.ctl keeps 10 MHz-20 GHz.
sp lin 17 $&band_lo $&band_hi
set rfmeas_band = $curplot
sp dec 40 10meg 25g
set rfmeas_wide = $curplot
source $ROOT/benches/rfmeas.ctl
.endc
.end

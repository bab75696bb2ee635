Noise figure with and without the lumped gate resistance

.include $ROOT/benches/lna_fixture.spice

* differential source EMF across both source resistors, floating
Vin SRCP SRCN dc 0 ac 1

.control
set num_threads=1
* with R_g as drawn
noise v(RFOUT_P,RFOUT_N) Vin lin 17 $&band_lo $&band_hi
setplot previous
set rfmeas_noise = $curplot
source $ROOT/benches/rfmeas.ctl
echo "nf_max_db_with = $&nf_max_db"

* without R_g
alter r.xlna.rgp resistance = 1m
alter r.xlna.rgn resistance = 1m
noise v(RFOUT_P,RFOUT_N) Vin lin 17 $&band_lo $&band_hi
setplot previous
set rfmeas_noise = $curplot
source $ROOT/benches/rfmeas.ctl
echo "nf_max_db_without = $&nf_max_db"
.endc
.end

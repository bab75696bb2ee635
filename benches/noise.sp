LNA noise figure

.include $ROOT/benches/lna_fixture.spice

* differential source EMF across both source resistors, floating
Vin SRCP SRCN dc 0 ac 1

.control
set num_threads=1
* linearized noise, with each device's part (pts_per_summary 1)
noise v(RFOUT_P,RFOUT_N) Vin lin 17 $&band_lo $&band_hi 1
set rfmeas_noise = noise1
source $ROOT/benches/rfmeas.ctl

* five largest contributors at the band's worst noise figure
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_contrib.txt all
shell tclsh $ROOT/benches/rfmeas.tcl noise_contrib.txt worst 5
.endc
.end

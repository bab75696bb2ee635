* Band of the LNA
* The specification's 2.40-2.48 GHz and its centre, the one place that names them. Both bench fixtures
* include this file; .csparam hands the band to .control as vectors ($&band_fc in a sweep), and
* expressions take it as band_lo, band_hi, band_fc.
.param band_lo=2.40e9 band_hi=2.48e9 band_fc=2.44e9
.csparam band_lo={band_lo} band_hi={band_hi} band_fc={band_fc}

# Measurements

This page tells you how the benches' measurement code is called, which variables and vectors it takes,
and what it prints; then how the results table and the known-answer tests are run. The benches are plain
ngspice decks in `benches/`. You run one with `signoff sim signoff/lna.toml BENCH --corner tt` (or
`make BENCH`); signoff supplies the models, the temperature, the seed, `{vdd}` and the cells, and sets
`$ROOT` to the project's root.

## The bench fixture: `benches/lna_fixture.spice`

Every deck that simulates the whole LNA (`benches/*.sp` but `core_neut.sp`, `sweeps/*.sp` and the
characteriser's `model/characterise.sp`) includes this one file, which holds what they share: the
`.include` of `spice/lna.spice`, the supply source `VSUP`, the zero-valued `VIDD` whose current
`i(vidd)` is the LNA's own supply current (without the mode pins' driver inverters), the instance `XLNA`, the 50 ohm source
resistors `RSP` and `RSN` from the nodes `SRCP` and `SRCN` to the pins, 1 Gohm DC paths on the pins
(`RDCP`, `RDCN`; the pins are blocked on chip) and the 150 fF mixer loads. The resistors are noiseless
(`noisy=0`), since `rfmeas.ctl` adds the source's 290 K noise by calculation; outside `.noise` that
changes nothing. A new pin of `lna` gets its source here, once.

Its parameters, which a deck sets with its own `.param` line after the include (the last one wins):

| parameter | default | meaning |
|---|---|---|
| `tramp` | 1u | the supply's ramp from 0 V in a transient; DC analyses and the operating point take `vdd` |
| `ramp` | 1 | 0 holds the supply at `vdd` from t = 0, so that a transient starts from the operating point |
| `rs` | 50 | source resistance a side |
| `band_lo`, `band_hi`, `band_fc` | 2.40e9, 2.48e9, 2.44e9 | the band's edges and centre in Hz, also passed to `.control` by `.csparam` |

The band stands here and nowhere else. A deck uses it as `{band_fc}` in a `.param`, as `$&band_lo` in a
sweep command (`sp lin 17 $&band_lo $&band_hi`) and as `band_fc` in a `let`. Don't override these in a deck.

A deck then drives `SRCP` and `SRCN`: with a source to ground on each (`ac`, `tran`; 0 V where the
pins are only terminated, as in `startup` and `neut`), with one floating EMF across both (`noise`, the
characteriser), or not at all where ports reach the pins (`sp`, through `benches/sp_ports.spice`, whose
10 nF blocks keep the ports out of the operating point; the source resistors then carry no current).
To move a deck of the old style onto the fixture, replace its `.include` of `spice/lna.spice`, its
supply, `XLNA` line, source resistors and loads by `.include $ROOT/benches/lna_fixture.spice`, drive
`SRCP` and `SRCN` (or leave them open behind ports), set `tramp` or `ramp` if its supply differs, and
read the supply current as `i(vsup)`. Run the deck at tt before and after and compare the figures.

Every figure is printed as a line `name = value`, which is what signoff reads and judges. The measurement
code checks its inputs before it prints anything: a missing plot or vector, a NaN, or a sweep or run that
misses its range prints a line starting with `Error` and quits ngspice with exit code 1 before any figure
is printed, so a broken run never gives a figure.

## Control files

`benches/rfmeas.ctl`, `benches/tranmeas.ctl`, `benches/twopart.ctl`, `benches/startmeas.ctl`,
`benches/neut.ctl` and `benches/twotone.ctl` are ngspice control files. Each begins with the line `*ng_script`: that first
line makes ngspice's `source` command run the file as commands and keep the loaded circuit. Keep it as the first line of any control file that
you add. You run your analyses in the deck's `.control` block, set the inputs that the file names, and
then source it, for example `source $ROOT/benches/tranmeas.ctl`.

### RF figures: `benches/rfmeas.ctl`

You name the plots that your deck has made, then source the file. Set any of these variables (at least
one; with none set it stops with an error):

| variable | plot | figures |
|---|---|---|
| `rfmeas_band` | `sp` plot over the band | `s11_max_db`, `s12_db`, `s21_db` |
| `rfmeas_wide` | `sp` plot over 10 MHz-20 GHz | `mu_min`, `mu_cm_min` |
| `rfmeas_noise` | `noise1` plot over the band | `nf_max_db` |

Number the `sp` ports 1 RFIN_P, 2 RFIN_N, 3 RFOUT_P, 4 RFOUT_N, 50 ohm each, so that Sdd has a 100 ohm
and Scc a 25 ohm reference. For noise, make the input source the differential EMF, behind 100 ohm of
noiseless source resistance. `s11_max_db` is the worst Sdd11 over the band's points; `s12_db` and `s21_db`
are Sdd12 and Sdd21 at the band's centre, interpolated between the band's points that bracket it; `mu_min` and
`mu_cm_min` are the least differential and common-mode stability factors mu over the wide sweep's points
in 10 MHz-20 GHz; `nf_max_db` is the worst noise figure over the band, with the source's 290 K noise
added by calculation. The figures are printed with `print`, once all are known. The file works in a plot
of its own and unsets the three variables when it ends. It reads the band from the vectors `band_lo`,
`band_hi` and `band_fc`, which the fixture's `.csparam` gives; a deck without them, or with a band that
is not low, centre, high in that order, stops with an error.

`benches/sp.sp` calls it so:

```
sp lin 17 $&band_lo $&band_hi
set rfmeas_band = $curplot
sp dec 40 10meg 25g
set rfmeas_wide = $curplot
source $ROOT/benches/rfmeas.ctl
```

A log sweep stops short of its end, so run the wide sweep past 20 GHz; `rfmeas.ctl` keeps 10 MHz-20 GHz.

### Tone transient: `benches/tranmeas.ctl`

Your deck runs a transient, linearizes it (a uniform time grid, from 1 us or more before the tone to the
end of the fit window), then sets these vectors in that plot and sources the file:

| vector | meaning |
|---|---|
| `tm_fin` | tone frequency, Hz |
| `tm_ton` | tone start, s |
| `tm_tw0`, `tm_tw1` | fit window, s: after `tm_ton`, holding whole cycles of `tm_fin` |
| `tm_vin`, `tm_vout` | differential input and output voltage, V |
| `tm_vdd`, `tm_idd` | supply voltage, V, and the current it delivers to the IP, A |
| `tm_vdsp`, `tm_vdsn` | drain-source voltage of each side of the pair, V |

It prints these figures with `echo`:

- `vin_pk_v` and `gain_db`: the tone's peak input, and its gain out over in, from a DFT at `tm_fin` over
  the window;
- `power_mw`: the mean of `tm_vdd*tm_idd` over the window;
- `vds_max_v`: the peak of either V_DS from `tm_ton` on;
- `idd_tone_pct`: the tone's share of the supply current.

The bias must have settled: the mean supply current over the first and the last 100 ns of the microsecond
before the tone must differ by less than 1 % of it, or of 1 mA if it is smaller, so that a dead bias is
measured, not voided. A missing vector, a grid or window out of order, no tone, a NaN or a moving bias
prints Error and quits with exit code 1 before any figure is printed.

### Two-part transient: `benches/twopart.ctl`

It runs one transient whose quiet start goes at a coarse step and whose end at a fixed fine one. Set
these vectors, then source it in place of the `tran` command:

| vector | meaning |
|---|---|
| `tp_step` | the fine step, and the transient's tstep, s |
| `tp_stop`, `tp_start` | the transient's tstop and tstart, s |
| `tp_switch` | the time from which the step is fine, s |
| `tp_ton` | the time by which it must be fine (the tone's start), s |

Up to `tp_switch` the step is what ngspice's error control chooses, up to (`tp_stop` - `tp_start`)/50
(`set nostepsizelimit` with no tmax); a `stop when` ends that part at the first step past `tp_switch`.
`resume` then takes the step limit anew, now `tp_step`, to the end. It logs `rusage time tranpoints`
after each part. A missing or non-finite input, times out of order, or a coarse part that ends at or
after `tp_ton` prints Error and quits with exit code 1.

### Start-up: `benches/startmeas.ctl`

Your deck runs a transient past the end of its supply ramp, then sets these vectors in that plot and
sources the file:

| vector | meaning |
|---|---|
| `sm_idd` | supply current drawn by the IP, A, on the transient's time points |
| `sm_isink` | drain current of one follower sink (the mean of the two), A, on the same time points |
| `sm_tramp` | the end of the supply ramp, s |

It prints five figures:

- `ifin` (from `meas`): the mean of `sm_idd` over the last 10 us of the run;
- `tlast` (from `meas`): the last time `sm_idd` crosses the edge of the band of 2 % around `ifin`;
- `settle_us` (`echo`): `tlast` less `sm_tramp`, or 0 when the current last left the band before the
  ramp's end;
- `idd_ma` (`echo`): `ifin` in mA;
- `isink_ma` (`echo`): the mean of `sm_isink` over the same last 10 us, in mA.

The band is 2 % of `ifin`, but never narrower than 20 uA, so that a reference that never starts (nA that
drift) is measured and fails the current row rather than voiding the run. A current that never leaves
the band settled before the ramp's end, and reads 0. The last 10 us must follow the ramp's end and stay
inside the band. The sinks' current is only averaged, so that a sink bias that never starts is
measured and fails its row. A missing vector, a NaN, a run too short, a final current of zero or less, a current
that never settles, or a failed measure prints Error and quits with exit code 1 before any figure is
printed.

### Off current: `benches/offmeas.ctl`

Your deck runs a transient in which the bias runs, EN falls, and the run goes on for at least 10 us,
then sets these vectors in that plot and sources the file:

| vector | meaning |
|---|---|
| `om_idd` | the LNA's own supply current, A (`i(vidd)` of the fixture, without the mode pins' drivers) |
| `om_vdrep` | the replica's drain line DREP, V |
| `om_voutp`, `om_voutn` | RFOUT_P and RFOUT_N, V |
| `om_ten` | the time at which EN falls, s |

It prints `idd_ua`, the trapezoid mean of `om_idd` over the run's last 2 us in uA; `idd_on_ma`, its mean
over the microsecond before EN falls, in mA; `vdrep_v`, DREP at the end; `rfout_off_v`, the mean of the
two outputs at the end; and `drep_fall_us`, the last time after EN falls at which DREP stands more than
10 mV from VSS, less `om_ten`. A current under 1 mA before EN falls (a bias that never ran), DREP more than
10 mV from VSS in the last 2 us, a run that covers less than 1 us before and 10 us after EN falls, a
missing vector or a NaN prints Error and quits with exit code 1 before any figure is printed.

### Tone bursts: `benches/bursts.ctl`

A transient on the coarse step with the fine step over each tone burst, as `twopart.ctl` does for one
window. Set `bs_step` (the fine step), `bs_stop` (the run's end), and the lists `bs_fine0`, `bs_tone`
and `bs_fine1`, one entry a burst: where the fine step starts, where the tone starts and where the fine
step ends. Your deck must put a breakpoint at each fine start (a corner of a PWL source), so that the
coarse part stops there. The coarse step may reach `bs_stop`/50. Each stop is checked to land after its
fine start and before its tone; lists of unequal length, a NaN, or bursts that overlap or leave the run
print Error and quit with exit code 1.

### Turn-on: `benches/turnmeas.ctl`

After `bursts.ctl`, set these in the plot and source the file:

| vector | meaning |
|---|---|
| `tn_vin`, `tn_vout` | the differential input and output, V |
| `tn_idd` | the LNA's own supply current, A |
| `tn_isink` | drain current of one follower sink (the mean of the two), A |
| `tn_ipair` | current of one side of the pair (the mean of the two source inductors' currents), A |
| `tn_vg` | the pair's gate bias (the mean of GP and GN), V |
| `tn_ten`, `tn_fin` | the time at which EN rises, s, and the tone's frequency, Hz |
| `tn_w0`, `tn_w1` | one entry a burst: its window's start and end, whole cycles; the last burst gives the final gain |

The gain of each burst is a trapezoid DFT of input and output over its window, echoed as a line that
signoff does not read. It prints `turnon_us`: the last burst more than 0.5 dB from the final burst's
gain, interpolated linearly in its error to the next burst, and measured from EN's rise to the window's
centre (the first burst's time when every burst is within 0.5 dB); `gain_db` and `gain_first_db`, the
last and first burst's gain; and, over the microsecond before the last burst, `ipair_ma`, `isink_ma`,
`idd_ma` and `vg_v`; and `ipair_us`, the first time point after the pair's current last stood more than
2 % from `ipair_ma`, from EN's rise. The drift and the band of the pair's current are judged against 1 mA when
the current is less, so that a bias that never restarts is measured and fails its rows rather than
voiding the run. The burst before the last more than 0.5 dB from it, the pair's
current moving by more than 1 % between the two microseconds before the last burst, a window not
covered by steps of at most a twentieth of a cycle, windows out of order or less than 2 us between EN
and the last one, a missing vector or a NaN prints Error and quits with exit code 1 before any figure is
printed.

### Settled supply current: `benches/iddmeas.ctl`

Your deck runs a transient that ends at least 1 us after its supply ramp, then sets `im_idd` (the
supply current drawn by the IP, A, on the time points) and `im_tramp` (the ramp's end, s) in that plot
and sources the file. It takes the trapezoid mean of `im_idd` over each half of the last microsecond and
prints `idd_ma`, the mean of the two halves in mA. The halves must agree within 0.5 % of the current (of 1 uA for a
current below that), so a current still moving is never read as settled. A missing vector, a NaN, a
run that ends less than 1 us after the ramp, an empty half, a current that moves, or a current of zero
or less prints Error and quits with exit code 1. `benches/idd.sp` runs the whole LNA for 5 us after a
1 us ramp, and the project's row `idd_spread` reads it over thirty mismatch samples at tt.

### Loop gain: `benches/loopmeas.ctl`

It gives the loop gain T of a loop broken at a zero-valued source by Middlebrook's double injection,
from two AC sweeps over the same frequencies. In the plot named by `loopmeas_v` (the voltage injected in
series, by the source's `acmag`) set `lm_vx` and `lm_vy`, the voltages on the load side and on the
driving side of the break. In the plot named by `loopmeas_i` (a unit current injected into the load side)
set `lm_ix` and `lm_iy`, the currents into the load and into the driver. With T_v = -lm_vy/lm_vx and
T_i = -lm_iy/lm_ix it takes T = (T_v T_i - 1)/(T_v + T_i + 2) and prints `t0_db` (|T| at the sweep's
first point), `ugf_mhz` (where |T| falls through unity, interpolated in log frequency and log gain) and
`pm_deg` (180 degrees plus the phase of T there). The loop must be negative feedback above unity at the
sweep's start and cross unity once; otherwise, or with a missing vector, unequal sweeps, a NaN, an
infinity or a zero, it prints Error and quits with exit code 1. `benches/loop.sp` breaks the replica loop
at `Vrep_probe` in `spice/lna.spice`, between the follower's output VREPF and VREP, and sweeps 1 kHz to
10 GHz. `benches/sinkloop.sp` breaks the V_GS/R loop of the sinks' bias at `VSLP` in `lna_bias`,
between the V_GS device's drain VF and its follower's gate VFG, over the same range. Both decks stop
with an error when the operating point has a dead bias (a supply current under 1 mA), since such a
bias has no loop to measure.

### Device voltages: `benches/stressmeas.ctl`

Your deck runs a transient, then sets `st_t0` (the start of the window, s), `st_vdsp` and `st_vdsn` (the
pair's drain-source voltages) and, for each name in the list variable `st_devices`, the vectors
`st_vgs_NAME` and `st_vds_NAME`. It prints one line a device with its largest |V_GS| and |V_DS| after
`st_t0`, the device that holds each largest value, and the figures `vds_pair_max_v`, `bias_vgs_max_v`
and `bias_vds_max_v`. A missing or garbled vector, an empty device list or a window outside the run
prints Error and quits with exit code 1. `benches/blocker.sp` drives a differential blocker of `pbl_dbm`
available at `fbl` (1.9 GHz) from the operating point for 150 ns and lists every device of `lna_bias`
and the replica, the pair's two sides, the P side's follower and sink, and `lna_step`'s switch and
gate inverter. A device whose V_GD matters is listed twice, the second time read from its drain end
(a name ending in `r`: its |V_GS| there is |V_GD|). With `--at step=1` it runs in the low-gain mode,
with `--at en=0` in the off mode, where it skips its dead-bias stop. Devices that hold the whole supply
in a mode (the off device of each inverter; the pair and most of `lna_bias` with EN low) read 1.98 V at
ff_cold whatever the blocker, so the worst-device figures name them, and the per-device lines show the
rest.

### Gain change: `benches/gainmeas.ctl`

Your deck runs one transient in which STEP changes once, with a tone on from before the edge to the run's
end, then sets these in the transient's plot (its raw time points: the peaks are read there, and the file
linearizes the output itself, onto the transient's `tstep`) and sources the file:

| vector or variable | meaning |
|---|---|
| `gm_fin` | tone frequency, Hz |
| `gm_edge` | time of the STEP edge, s (the start of the driver's input edge) |
| `gm_vout` | differential output voltage, V |
| `gm_devices` | list variable (`set`) of device names |
| `gm_vgs_NAME`, `gm_vds_NAME`, `gm_vgd_NAME` | V_GS, V_DS and V_GD of each listed device, V |

The output envelope is the tone's amplitude over the one cycle (the transient's step times the points a
cycle, rounded) that ends at each point, from running sums of the output times cos and sin at `gm_fin`.
Its final value is the mean in dB over the run's last 20 ns. It prints with `echo`:

- `settle_ns`: the time from `gm_edge` to the end of the last cycle after it whose envelope lies more than
  0.5 dB from the final value (0 if none);
- `change_db`: the final value less the mean over the 20 ns before the edge;
- `vgs_NAME_v`, `vds_NAME_v`, `vgd_NAME_v`: each device's largest magnitude over the whole run;
- `vmax_v`: the largest of them, with a line naming its device and kind.

The envelope must be flat within 0.1 dB over the 20 ns before the edge (the tone has settled) and over
the last 20 ns (the run is long enough), and above 1 uV at both (a dead output has no settling time). A
missing vector or list, a NaN, an edge outside the run, fewer than 20 points a cycle, too little run on
either side of the edge, or a moving or dead envelope prints Error and quits with exit code 1 before any
figure is printed. `benches/gainchange.sp` sets these for the pair, the followers (`lna_buf`'s M1) and
their sinks (M2) on both sides.

### Neutralization residual: `benches/neut.ctl`

`benches/neut.sp` and `benches/core_neut.sp` source it after their fixture's operating point. You name
the two driven drain nets in the variables `neut_dp` and `neut_dn` (`xlna.dp` and `xlna.dn` in the whole
LNA, `dp` and `dn` in the core-only fixture); without them it prints Error and quits with exit code 1.
The fixture must have the drain source `VDN`, whose phase it sets to 180 degrees (differential drive)
and then 0 (common-mode drive), and the gate ammeters `VAGP` and `VAGN`, whose currents it reads. It prints `cgd_eff_ff`, `cn_eff_ff`, `residual_ff` and `residual_pct` with
`echo`; the bench's section below gives their meaning.

### Two tones: `benches/twotone.ctl`

It measures one level of a two-tone run: the tones at `im_f1` and `im_f2`, and the third-order products
at 2 f1 - f2 and 2 f2 - f1, by a DFT over the window `im_tw0` to `im_tw1`, which must hold whole
periods of the tone spacing and whole time steps. Set `im_tag` (a word added to each figure's name),
`im_f1`, `im_f2`, `im_tw0`, `im_tw1`, `im_pin_dbm` (the available power of each tone), `im_simplot` (the
transient's own plot, before `linearize`) and the vectors `im_vin`, `im_vout`, `im_vdsp` and `im_vdsn`,
then source it. It prints, with `_TAG` added to each name, `pin_dbm`, `vin_dbv`, `fund_dbv` (the mean
of the two output tones, dBV peak, differential), `im3_lo_dbv`, `im3_hi_dbv`, `im3_dbv` (the worse of
the two products), `iip3_dbm` = `pin_dbm` + (`fund_dbv` - `im3_dbv`) / 2 and `vds_max_v`. Across the
levels of a run it prints the slope of the IM3 from the level before (3 dB per dB where the cubic term
rules), the headline `iip3_dbm` of the level marked `im_headline`, and the peak `vds_max_v`.

The simulator's own steps inside the window must all be the grid step. With a tighter `reltol`, the step
control cut steps in time with the signal, and the interpolation onto the uniform grid then put false
products in the IM3 bins (an IIP3 of -11.3 dBm with a slope of -0.5 dB per dB at tt); a run like that now
fails. The deck `sweeps/two_tone.sp` keeps ngspice's default tolerances and a fixed 10 ps step.

## Noise contributors: `benches/rfmeas.tcl`

```
tclsh rfmeas.tcl FILE ?FREQ? ?COUNT?
```

`FILE` is a `noise1` plot from `.noise` with `pts_per_summary`, written by `wrdata` with `wr_vecnames`
and `wr_singlescale`. The script reads the point of the band's worst noise figure, the row of largest
`inoise_spectrum` (F - 1 grows with it, since the source resistors are noiseless), or the row nearest
`FREQ` in Hz when one is given. `FREQ` defaults to `worst`. There it sums the devices' output noise powers
by block of the LNA (the pair, whose extracted core gives each finger an instance of its own, each inductor
pair, R_g, R_s, R_D, R_CM, R_B, the followers, the sinks, the reference), then prints the `COUNT` (5)
blocks of most output noise, each with what it adds to F: (onoise_block / onoise_spectrum)^2 (F - 1),
with F - 1 as `rfmeas.ctl` has it, and the block's largest noise source. Its first line names the
frequency it read. A line `noise by block:` gives every block's share of the output noise. A kit
resistor's `rbody` and `rhead` count as one device, and a device that no rule names is a block of its own.
No line it prints is `name = number`, so none is taken for a figure. Bad input (a file it cannot read, a
NaN, an input noise that is not positive at any point of the search for the worst, no point within 0.1 %
of `FREQ`, a `FREQ` that is neither `worst` nor a number, among others) prints a line starting with
`Error: rfmeas.tcl:` and exits with code 1. `benches/noise.sp` calls it so:

```
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise_contrib.txt all
shell tclsh $ROOT/benches/rfmeas.tcl noise_contrib.txt worst 5
```

## The transient and neutralization benches

### `benches/tran.sp`

The supply ramps from 0 to vdd in 100 ns; a 2.44 GHz differential tone of -30 dBm, available from two real
50 ohm source resistors, is switched on at `ton` (3 us) once the bias has settled. The DFT spans 100
whole cycles and is measured by `tranmeas.ctl`.

The run is one transient in two parts, by `twopart.ctl`: the ramp and start-up at the step that
ngspice's error control chooses, up to (tstop - tstart)/50 = 21 ns, then from `ton - tfine` (50 ns
before the tone) the tone's start and the window at 10 ps (41 points a cycle), as the whole run did
before. The error control alone is not enough: a scratch run of this deck on the extracted core at
tt with tmax = 2 ns throughout took steps of up to 75 ps in the window and read the gain 0.67 dB low.

### `benches/gainchange.sp`

The supply stands at vdd from the operating point (a dead bias there voids the run). A 2.44 GHz
differential tone of `pav_dbm` (-15 dBm) available from the two 50 ohm source resistors starts at full
amplitude at t = 0, and STEP takes its other level through the fixture's driver at `step_at` = 30 ns:
`step` = 0 (the default) gives the high-to-low edge, `--at step=1` the low-to-high one, and the rows run
both. The run ends 180 ns after the edge (settling times up to 160 ns are read) and takes a fixed
step of a 28th of a tone cycle throughout,
since the tone is on throughout. `gainmeas.ctl` measures it.

### `benches/startup.sp`

`settle_us` is the time from the end of the ramp until the supply current stays within 2 % of its final
value; `idd_ma` is that final value, the mean of the last 10 us of a run 60 us past the ramp, so the 2 %
band is judged over 50 us beyond the 10 us limit. `isink_ma` is the follower sinks' current a side over
the same last 10 us, read from the drain current of `lna_buf`'s M2 on both sides. All three are measured
by `startmeas.ctl`. There is no tone.

### `benches/neut.sp`

A design bench, with no row of the specification. The pair's gates GP/GN and drains DP/DN are nets of the
top, reached by their flattened names (`xlna.gp` ...), so the pair is measured in the whole LNA as built:
its wiring, R_g, followers and bias. Each gate goes to AC ground through a 1 nF capacitor and a 0 V
ammeter; each drain is driven through 1 nF from an AC source. The capacitors keep the DC bias; at 2.44 GHz
they are 0.065 ohm. The bias must have started: an operating point without bias current voids the run.

The reverse admittance is taken per side, in the half-circuit convention: Y12 = i_gate,in / v_drain, with
i_d = (i_p - i_n)/2, v_d = (v_p - v_n)/2 and i_c = (i_p + i_n)/2, v_c = (v_p + v_n)/2.

- Differential drive: -Im(Y12_dd)/w = Cgd_eff - C_N (positive when under-neutralized).
- Common-mode drive: -Im(Y12_cc)/w = Cgd_eff + C_N.

### `benches/core_neut.sp`

The core's own row in `signoff/lna_core.toml`: the extracted `lna_core` alone, with its bias and
terminations on the bench side (`benches/core_neut_fixture.spice`). A bench current of 0.33 mA feeds the
replica, whose drain is held at the pair's drain voltage (the supply less 0.4 V, the R_CM drop) by an
ideal loop, and both gates then take the replica's gate voltage from ideal sources, which are also the
gate ammeters. The drains sit at the same voltage and are driven directly, and the sources are at
ground. It prints `vgate_v` and the pair's current `ipair_ma` (a pair under 1 mA voids the run), then
the figures of `neut.ctl`.

### Step counts and run times

Each transient deck logs ngspice's `rusage time tranpoints` after its run: the analysis time and the
transient's time points, both summed over the run so far. At tt, on the extracted core, one run at a
time on this machine (8 cores, 3 other workers):

| transient | configuration and netlist | time points | analysis time | `signoff sim` wall time |
|---|---|---|---|---|
| `tran` | `signoff/lna.toml`, extracted core | 11,107 (221 before the fine step) | 34.0 s | 38 s |
| `tran` before this two-part run (one fixed 10 ps step) | the same | about 256,000 | - | 786 s |
| `startup`, 1 us ramp | `signoff/lna.toml`, extracted core | 1,276 | 3.2 s | 16 s for both ramps |
| `startup`, 100 us ramp | the same | 3,223 | 7.8 s | (above) |
| `model` (six tones, about 2,540 points each: a coarse step through the 15 ns of settling, 5 ps after) | `signoff/lna.toml`, extracted core | 15,251 | 51.5 s | 56 s |
| `model` before the coarse settling (4,975 points a tone at 5 ps) | the same | 29,850 | 86.9 s alone, 127.7 s beside another run | 91 s |
| `idd` (1 us ramp, 5 us) | `signoff/lna.toml`, extracted core | 291 | 1.1 s | 7 s |
| `gainchange` (one edge, 210 ns at 14.64 ps, each corner) | `signoff/lna.toml`, extracted core | 14,362 | 102 to 146 s, three runs side by side beside other workers | 376 s for both edges at four corners with `-j 3` |
| `off` (EN falls after the ramp, read at 18 to 20 us) | `signoff/lna.toml`, extracted core, in `signoff run -j 5` beside two other runs | 324 | 2.5 s | - |
| `turnon` (EN rises; coarse step, eleven tone bursts at 10 ps) | the same | 12,882 (tt), 13,124 (ss_hot) | 89 s (tt), 98 s (ss_hot) | - |
| `gainchange` (one edge a run, in the same sign-off run) | the same | 14,362 | 112 to 131 s (tt and ss_hot) | - |
| `startup` with EN rising at 5 us (rows `en_restart`, `en_sink_restart`) | the same | 1,320 | 9.1 s | - |
| `tran` with STEP high (row `power_low`) | the same | 11,126 | 71.8 s | - |
| `blocker` (150 ns at 10 ps, ff_cold) | `signoff/lna.toml`, extracted core | 15,008 | 63 to 89 s | 77 s a level |
| `two_tone` (seven levels, 10,008 points each) | `signoff/sweeps/iip3.toml`, extracted core | 70,056 | 153 s | 160 s |
| `curves_startup` | `signoff/sweeps/datasheet.toml`, extracted core | 454 | 1.7 s | 7 s |
| `cm_kick` | `signoff/sweeps/design.toml`, schematics | 15,020 | 2.1 s | 4 s with `replica_ratio` |
| `replica_ratio` | the same | 621 | 0.12 s | (above) |

The `tran`, `startup` and `model` rows are from this revision, the others from earlier revisions, not
run again here. Commands: `signoff sim -j 1 CONFIG BENCH --corner tt --samples 0 --out build/steps/NAME`, the time
points and analysis time from the bench's `run.log` (the characteriser's `model.log`); the old `tran`
from the same command on the previous revision. `two_tone` runs its tones from the operating point
with the tones on throughout and keeps a fixed step. The characteriser's tones settle for 15 ns at the
step that ngspice's error control chooses (through `benches/twopart.ctl`) and take the fixed 5 ps step
from 1 ns before the fit window; against the fixed step throughout, its IIP3 moved from -3.113 to
-3.195 dBm at tt and from -7.979 to -7.985 dBm at ss_cold, and its gain error stayed under 0.01 dB
(`signoff sim signoff/lna.toml model --corner CORNER --samples 0 -j 1`).

On a fresh clone of this revision (commit 477cf44; only this paragraph changed after it) with an empty
HOME, on this machine's 8 cores, `.ci/run` took 695 s: the tests, KLayout's LVS, `signoff run
signoff/lna.toml` with 380 s of rows and 221 s of faults, and `signoff run signoff/lna_core.toml`. That
is within the 12 minutes asked of it by 25 s; the modes' transients (`gainchange` at two edges and four
corners, `turnon` at four corners) are most of the growth from 365 s. `make` in the same clone, after
`.ci/run` and with another empty HOME, took 143 s with exit status 0 (its netlists and layout were
already built there); in a fresh clone of commit 66ba5ab it took 141 s from nothing, and `make test`
after it 640 s. The longest single run of that CI run is the characteriser at one corner, 116 to 121 s
from its deck to its last log line, then `gainchange` at up to 90 s a run; every run is under 3
minutes.

The same circuits again, documents changed only: on a fresh clone of commit 7e18399 with an empty HOME,
`.ci/run` took 745 s (rows 472 s, faults 174 s), over the 12 minutes by 25 s, and `make` then `make
test` in a second fresh clone took 178 s and 661 s, both with exit status 0. On commit 41d128c (only
this paragraph changed after it) `.ci/run` took 697 s (rows 390 s, faults 210 s) and `make` after it
in the same clone 166 s, both with exit status 0; the characteriser was again the longest run, at most
143 s a corner over both CI runs. The spread between the two CI runs is of the machine, not the
design: 12 minutes is met only by about 20 s, and the plan's 20 minutes on 8 cores by over 7.

## The model's characteriser: `scripts/characterise.tcl`

```
tclsh scripts/characterise.tcl                             as the command bench model of signoff/lna.toml
tclsh scripts/characterise.tcl --fit FILE ?--params OUT?   the fit alone, on a saved ngspice output
```

As a bench, it runs under signoff (`signoff sim signoff/lna.toml model --corner tt`, or `make model`),
which sets `$SIGNOFF_HEADER` (the corner's models), `$SIGNOFF_NETLIST` (the cells, with `lna_core`
extracted) and `$SIGNOFF_DIR`. It writes `model.sp` there: the deck `model/characterise.sp` with the
corner's models and the cells included after its title line. The deck holds the bench fixture, whose
source resistors are noiseless, a floating differential EMF across them, and a supply held at vdd from
t = 0. One ngspice run takes the operating point, the `.ac` gain from the input pins to the load at 2.44 GHz, the `.noise`
input noise at 2.44 GHz (the LNA's own, as an EMF of the source, since the source resistors are
silent), and six single-tone transients from the operating point at -40, -34, -28, -24, -21 and -18 dBm of
available power. Each transient runs 15 ns to settle and then 24 whole cycles on a 5 ps grid, over which
a DFT gives the phasors of the source EMF, the pin voltage and the output, and the pair's peak V_DS.
The deck prints a `setup:` line (the tone frequency and `rs`), an `op:`, `ac:` and `noise:` line, and a
`tone:` line a level that names its level; the script checks the levels against its own list, in order.

A tone is kept when the pair's V_DS stays at or below 1.95 V and its gain has moved less than 15 % from
the lowest tone's. The complex gain G = Vout/Vpin of the kept tones is fitted against u = |Vpin|^2 by
least squares, G = a1 + (3/4) a3 u (+ c u^2 with four tones or more, so that the fifth order does not
leak into a3). The fit fails when fewer than three tones are kept, when the highest kept tone compresses
by less than 0.5 % (a3 would be noise), or when the fit misses a tone by more than a tenth of that compression (at least 0.05 % of the gain). The source
to pin transfer hin is the lowest tone's. It writes `build/model/CORNER.params` (and a copy in the run
folder) in the format that `model/lna_model.sv` reads, then runs the model's bench
(`build/model/lna_model_tb`, `make model-bench`) on it, which also writes the model's two-tone sweep to
`build/model/CORNER.sweep` for the datasheet's plot.

It prints `fit_gain_db`, `ac_gain_db`, `a3_mag`, `top_compression_pct`, `en_nv_rthz`, `vds_max_v` (over
the kept tones), `vds_all_v` (over all six), `idd_ma`, and the bench's `iip3_dbm`, `gain_db`,
`gain_err_db` and `nf_db`. Every error (a missing variable or file, an ngspice failure or `Error` line,
an unparsed or non-finite line, a failed fit or bench) prints a line starting with `error:` and exits 1.

## Records of the longer runs: `scripts/iip3_record.tcl` and `scripts/crossed_record.tcl`

```
tclsh scripts/iip3_record.tcl CORNER SUMMARY LOG COLUMN ...
tclsh scripts/crossed_record.tcl --out FILE --logs DIR ?--runs DIR? CONFIG ...
```

`make iip3-cross-check` calls `iip3_record.tcl` once a corner. SUMMARY is what
`signoff sim signoff/sweeps/iip3.toml two_tone --corner CORNER` printed and LOG the bench's `run.log`. It prints
the corner's section of `doc/runs/iip3-cross-check.md`: a table with a row a level and the COLUMNs as
figures, the views and the headline figures, then a `- problem:` line for each thing found wrong (a
missing or unparsed figure, no views named, `lna_core` from its schematic, a pair V_DS over 1.95 V, an
error line, an unreadable file). It exits 0 with no problem, 1 after printing the section and its
problems, and 2 for bad arguments, with nothing printed.

`make crossed-corners` calls `crossed_record.tcl` after `signoff run` on `signoff/sweeps/crossed.toml` and
`signoff/sweeps/crossed_core.toml`. It does not read the configurations. For each CONFIG it reads from DIR
the run's output `BASE.log` and `BASE.status` ("EXIT SECONDS", written by the Makefile), BASE being the
configuration's file name without `.toml`; the log's first line names the run, NAME. From the run's folder
NAME in the runs folder (`build/signoff` unless `--runs` names another) it reads `spec/values.csv` (every
value of every row at every corner) and `report.json` (each row's status, limit and worst value and place).
It writes, per configuration, each row's worst value (the least margin to its limit, the first in
values.csv on a tie), its place, limit and met or MISSED; then every value, rows down and corners across;
then the verdict. A worst value or status of report.json that values.csv does not bear out is a problem.
It exits 0 when every value is met and every run exited 0 with a PASS, 1 when the record is written and
something missed, gave no value, disagreed or could not be read (a missing, empty or garbled file), and 2
for bad arguments, with nothing written.

## The results table: `scripts/results.tcl`

```
tclsh scripts/results.tcl ?--config CONFIG? ?--corner CORNER? ?--at NAME=VALUES? ?--schematic? ?--from FILE? BENCH ...
```

It runs one `signoff sim CONFIG BENCH ... --corner CORNER` for all the benches, which signoff spreads
over the cores (CONFIG is `signoff/lna.toml` and CORNER `tt` unless you name others; `--at` and
`--schematic` are passed on), and prints a Markdown table
of every figure. Its heading names the views that ran, as signoff's closing line gives them: extracted
netlists, or the blocks still simulated from their schematics; an output without that line fails.
`make` calls it on every bench at tt, `make review` on the design sweeps of `signoff/sweeps/design.toml`
and the cross corner of `signoff/sweeps/cross.toml`, and `make neut-centre` on `core_neut` at the
corners of `signoff/sweeps/core.toml`.

It reads these lines of `signoff sim`'s output:

- `BENCH CORNER ?VARIANT?: NAME=VALUE, ...`, the nominal figures, in the value column; a figure that the
  bench printed more than once reads `LEAST..GREATEST`. A variant (`tramp=1u`, or one set by `--at`) is
  added to each figure's name.
- `BENCH CORNER ?VARIANT? mismatch: NAME=LEAST..GREATEST(sigma S), ...`, which `signoff sim` prints for a
  bench whose rows ask for mismatch samples, in a column of its own. A figure alike in every sample reads
  `NAME=VALUE`.

It skips signoff's verdict lines (`row ...`, `note: ...`, `Not a sign-off. ...`). Any other line, a
figure that is not a number, a line printed twice, or a bench that printed no figures is an error. When
every row of a bench asks for samples, `signoff sim` prints its mismatch line alone (`idd` and `neut`
here); the script then runs those benches again together with `--samples 0` for their nominal figures.

With `--from FILE` it reads a saved output of `signoff sim` (one or more benches) in place of running it;
each bench that you name must have a nominal line in it. The exit code is 0 when every figure was read,
1 when a run failed or a line could not be read (the table shows what was read), and 2 for a bad option,
a missing configuration or a saved output that cannot be read.

## Known-answer tests: `tests/run.tcl`

```
tclsh tests/run.tcl ?PATTERN ...?
```

It runs every test (or those whose `group/name` matches a glob `PATTERN`), prints one line per test as it
goes, and ends with `N passed, N failed`; the exit code is 1 on any failure. A test that cannot run (no
ngspice, a missing deck, a time-out, a crash) fails. When a test fails, the logs stay in a folder under
`$TMPDIR` (or `/tmp`), which the line `logs kept in ...` names.

Among the groups are `rfmeas` (`rfmeas.ctl` and `rfmeas.tcl` on networks whose figures are known in closed
form), `results` (`scripts/results.tcl` on saved outputs of `signoff sim` in `tests/cases/sim_*.txt`),
`transient` in `tests/transient.group.tcl` (`tranmeas.ctl` and `startmeas.ctl` on ideal sources whose
figures are known in closed form, `twopart.ctl` on a tuned RLC after a supply ramp, and a check that the `tran` and `startup` benches set every input that
their control file reads and source it), `characterise` in `tests/characterise.group.tcl` (the fit of
`scripts/characterise.tcl` on ngspice outputs written from a known cubic, with and without a fifth-order
term, both signs of a3, the V_DS and compression filters, and garbled or missing inputs), `model` in
`tests/model.group.tcl` (the model's bench on parameter files in `tests/cases/model_*.params`), and
`two_tone` in `tests/two_tone.group.tcl` (`twotone.ctl` on a behavioural cubic whose IIP3 is known in
closed form, both signs of a3, and failing cases).

To add tests, write a `group NAME { test NAME { ... } ... }` block in `tests/run.tcl`, or in a file
`tests/NAME.group.tcl`, which `run.tcl` sources. A test body is Tcl; `spice DECK` runs
`tests/cases/DECK.sp` with ngspice (`$ROOT` in the deck becomes the project's root) and returns its
result, which `clean`, `near`, `below`, `fails_loudly` and `check` judge. Every check that fails is
reported; a Tcl error fails the test.

# initio-lna datasheet

initio-lna is a differential low-noise amplifier for 2.40 to 2.48 GHz, delivered as hard IP for the
receive path of a SKY130 radio chip. You feed it from a 100 ohm differential source and it drives the
mixer's input (150 fF per side) through a source follower per side. It needs no bias current or
reference from you, because a self-biased constant-gm reference starts on its own when the supply
comes up from 0 V. Two logic inputs on its own supply set its mode: EN powers it down, and STEP drops
its gain by 12 dB for strong signals.
It runs from 1.62 to 1.98 V over -40 to 85 C.

One gain stage does the work. A common-source nfet_01v8 pair with inductive source degeneration and no
cascode is neutralized by cross-coupled MIM capacitors C_N from each drain to the opposite gate, which
cancel the pair's gate-drain capacitance for the differential signal. The common mode is not
neutralized, so the drain shunts meet at a node VCM that is fed through R_CM and left undecoupled, which
damps the common mode only. The followers' sinks take about a third of their bias from a V_GS/R
branch, whose current falls less than the constant-gm share at high resistor values and rises in the
cold, so the followers keep their linearity at the slow corners. The inductors are lumped models with
Q = 10 at 2.44 GHz, outside the drawn core.

## Block diagram

```
                                 VDD
                                  |
                                R_CM                        lna_load
                                  | VCM (common mode only, not decoupled)
                 +--------+-------+-------+--------+
                Ld+      R_D+            R_D-     Ld-       ind_q10
                 +---+----+                +---+---+
                     | DP                      | DN
      C_N+ DP -> GN  |                         |  C_N- DN -> GP               lna_core
 RFIN_P - Cblk+ - Lg+ - R_g - GP -| M1     M2 |- GN - R_g - Lg- - Cblk- - RFIN_N
          lna_match   ind_q10     | SP     SN |        ind_q10   lna_match
                                 R_s         R_s      drawn source path
                                 Ls+         Ls-      ind_q10   (lna_core is drawn)
                                  |           |
                                 VSS         VSS

 DP - lna_buf - RFOUT_P -| 150 fF          DN - lna_buf - RFOUT_N -| 150 fF
 lna_bias -> DREP (replica MR in lna_core) -> follower -> VREP -> lna_gbias (R_B+-) -> GP, GN
 lna_bias (constant-gm share + V_GS/R share) -> NBIAS -> follower sinks
 EN -> lna_bias: power-down of the reference, replica feed, pair and followers
 STEP -> lna_step_in: RFIN_P - 66 ohm - nfet - 66 ohm - RFIN_N   (low gain: 0.6 to 2.4 dB at the pins)
 STEP -> lna_step:    DP - 48 ohm - pfet - 48 ohm - DN           (low gain: about 11 dB at the drains)
```

The cells are the subcircuits of the SPICE view. `lna_core` (the pair, C_N, the gate-source MIMs C_ex
and the replica MR) is drawn in Magic, and every transistor figure on this page simulates the whole LNA around
its extracted layout. The other seven cells are simulated from their schematics.

## Pins

The ports of subcircuit `lna`, in order:

| pin | direction | DC level | connect to |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | the supply (its current is given per corner below) |
| VSS | ground | 0 V | ground and substrate |
| RFIN_P | input | rests at VSS | the positive side of a 100 ohm differential source (50 ohm a side), DC level at VSS |
| RFIN_N | input | rests at VSS | the negative side of that source |
| RFOUT_P | output | set by the follower, given per corner below | the mixer's positive input, 150 fF |
| RFOUT_N | output | the same as RFOUT_P | the mixer's negative input, 150 fF |
| EN | input | VDD on, VSS off | the radio's control logic on the same VDD; high for receive, low for power-down |
| STEP | input | VDD low gain, VSS high gain | the same logic; high for the low-gain mode |

The only DC path at the inputs is the low-gain shunt `lna_step_in` across the pins (66 ohm, an nfet
switch and 66 ohm), whose switch's junctions tie the pins to VSS. Drive them from a source whose DC
level is VSS (a balun with a grounded centre tap, or AC coupling), so that no DC current flows through
the shunt in the low-gain mode. Each input is AC-coupled inside the IP by a 3.6 pF MIM capacitor (two 30 x 30 um cap_mim_m3_1, Cblk in
`lna_match`), whose 18 ohm at 2.44 GHz is part of the input match. The gates are biased inside the IP, so
your source's DC level does not reach them. The outputs are the sources of nfet followers with nfet
sinks, DC-coupled. The characterised load is capacitive, so a load with a DC path to ground or to a
supply moves the followers' bias and is not covered by this page.

## Modes

| EN | STEP | mode | what the IP does |
|---|---|---|---|
| high | low | high gain | the specification's rows, and every figure of this page unless a row says otherwise |
| high | high | low gain | about 12 dB less gain from the source (rows `step` and `step_source`), the same bias and power |
| low | either | off | no bias current; the pair, followers and reference are off |

EN and STEP are CMOS inputs on VDD. Each drives a few gates inside the IP, and the benches drive them
through a kit inverter (sky130_fd_sc_hd__inv_2) on the same supply. Hold EN low while VDD ramps if you
want the IP off from the start; the reference starts when EN rises, exactly as after a supply ramp
(rows `en_restart` and `en_sink_restart`).

The low-gain mode takes its step in two places. `lna_step_in` shunts the input pins (0.6 to 2.4 dB, with
the input match kept at -10 dB or better), and `lna_step` shunts the drains (10.65 to 11.26 dB, row
`step`; 11.80 to 13.04 dB from the source, row `step_source`, both from the sign-off run, extracted
core). Both shunts are off in the high-gain mode, where they cost at most 0.19 dB of gain and 0.03 dB
of noise figure (design notes, "Part of the step ahead of the pair"). The step from the source is held
between 10.5 and 13.5 dB at every corner. The pair's own linearity does not improve with the step as
much as planned: at -55 dBm a tone, the transistors' two-tone IIP3 in the low-gain mode (extracted
core) stands only 0.7 dB (tt) and 1.2 dB (ss_cold) above the high-gain one, and from -45 dBm a tone it stands 6.8 dB or
more above (`doc/runs/iip3-cross-check.md` and `doc/runs/iip3-low-gain.md`).

With EN low the drains rise to VDD through the drain shunts, the followers' gates follow them, and each
RFOUT floats up to the followers' high level. 20 us after EN falls it reads 1.58 V at tt, 1.46 V at
ss_hot, 1.21 V at ss_cold (VDD - 0.41 V), 1.69 V at ff_cold and 1.94 V at ff, 1.98 V, 85 C (the `off`
bench in `signoff run signoff/lna.toml`, extracted core), and it still rises: an operating point with
EN low puts it at 1.71 V (VDD - 0.09 V) at tt (a design run of the power-down, design notes). That
level, not a pull-down, is RFOUT's off level, so the mixer's input must tolerate it.

The figures below are from `signoff run signoff/lna.toml` on this revision, the whole LNA around the
extracted core.

| timing and current | value | row |
|---|---|---|
| turn-on, EN rising to gain within 0.5 dB of its final value | 0.43 us (ff_cold) to 0.74 us (ss_hot), at most 2 us | `turnon` |
| gain change with a tone present, STEP edge to the output within 0.5 dB | 1.2 ns (ff_cold) to 2.7 ns (ss_hot), both edges, at most 200 ns | `gain_change_settle` |
| supply current with EN low | 2.1 nA at tt (at most 1 uA), 1.0 to 6.6 nA at the other corners, 67 nA at ff, 1.98 V, 85 C | `off_current` and its stretch rows |

The table under "Electrical characteristics" gives every mode's row over the corners.

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| source | 100 ohm differential, 50 ohm a side |
| load | 150 fF per side, RFOUT_P and RFOUT_N to ground |
| supply ramp | the start-up rows are judged with 1 us and 100 us ramps from 0 V |
| supply dip | if VDD falls below 1.62 V without reaching 0 V, hold EN low until VDD is back in range, then raise it, and the reference restarts as after a ramp. With EN held high through such a dip it stays off far longer than the start-up time at 1.62 V and -40 C |

Every binding row is judged at four corners of the kit, which move the resistors and MIM capacitors with
the devices:

| corner | devices | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_hot | slow | 1.62 V | 85 C | high |
| ss_cold | slow | 1.62 V | -40 C | high |
| ff_cold | fast | 1.98 V | -40 C | low |

Rows that ask for mismatch add ten samples with fixed seeds at each of their corners.

## Absolute maximum ratings

The IP is built of the kit's 1.8 V devices, which are rated at 1.95 V between any two terminals. The
supply range of the specification reaches 1.98 V, so every device that carries the whole supply
exceeds that rating by 30 mV at the top of the range. In every mode some do, by construction:

| mode | devices that hold the whole supply (1.98 V at ff_cold) |
|---|---|
| every mode | the inverters of `lna_bias` (EN, MIP and MIN) and of `lna_step` (STEP, M2 and M3), one of each pair from gate to source and the other from drain to source; the start-up cut MSE of `lna_bias` from gate to source while EN is high |
| low gain | as above; lna_step's M2 also takes the blocker's dip of its gate line below VSS, 2.002 V at -1.5 dBm |
| off (EN low) | the pair from drain to source and from gate to drain (its drains at VDD, its gates at VSS); in `lna_bias` the off devices MN2, MP4 to MP7, MP9, MF, MS and MVF from drain to source and the switches MPG, MPV, MNG, MDR, MVR, MNB, MSU, MVFD and MVRD from gate to source |

The signal path holds no device at the whole supply in the two gain modes. Its largest voltages at
ff_cold (1.98 V, -40 C), from the `blocker` bench (a 1.9 GHz tone from the operating point for 150 ns,
the whole LNA around the extracted core), set the blocker ratings below, and they hold at ff_cold
only: at 1.98 V and -40 C typical and slow devices have more gain, and the same blocker takes the pair
(high gain) and the followers (low gain) above 1.95 V (design runs around the extracted core; the
`blocker` bench runs at ff_cold alone).

| quantity | rating | condition |
|---|---|---|
| supply VDD | 1.98 V | above it the devices that hold the whole supply exceed their 1.95 V rating by more than 30 mV |
| out-of-band blocker at RFIN, high gain (STEP low), differential, available from 100 ohm | -15.0 dBm at 1.9 GHz | at ff_cold only; the pair's peak V_DS is then 1.945 V |
| the same, low gain (STEP high) | -1.5 dBm at 1.9 GHz | at ff_cold only; the followers' peak V_DS is then 1.935 V (1.951 V at -1.0 dBm); the pair's V_DS 1.738 V, lna_step's switch 1.60 V (V_GS), lna_step_in's switch 1.76 V (V_GS) |
| the same, off (EN low) | none | the pair already holds the whole supply; a -15 dBm blocker takes its V_GD to 2.095 V and its V_DS to 1.986 V |
| temperature | -40 to 85 C | the range that the rows are judged over |

The figures are from `make blocker BLOCKER_DBM=-15` (high gain), `make blocker BLOCKER_DBM=-2.5,-1.5
BLOCKER_AT="--at step=1"` (low gain, with -1.0 dBm from the same bench on the cell before its gate
divider) and `make blocker BLOCKER_AT="--at en=0"` (off). A 1.9 GHz blocker is the nearest strong
out-of-band signal, and the drain tanks, tuned to 2.44 GHz with a loaded Q near 0.7, pass it with
little loss; at 5 GHz the same level moves the pair's V_DS only to 1.69 V (the same bench, run on the
design before its last bias change). In the low-gain mode the drain shunt keeps the pair's drains down,
so the followers bind. In the band, a -15 dBm tone keeps every device of the signal path (the pair,
the followers and their sinks, both step switches) within 1.93 V at ff_cold in both gain modes and
through a gain change (row `gain_change_rating`); in high gain this too holds at ff_cold only, since
at 1.98 V and -40 C slow devices take the pair above 1.95 V.

## Layout

`lna_core` is drawn in 2724 um^2 (its bounding box, from `signoff run signoff/lna_core.toml`). The pair is
placed in common centroid with the replica's two halves at the centroid, and C_N+ and C_N- each in two
halves in a cross-placed quad beside the array, with mirrored cross wires. Every finger group ends in
dummy fingers, so every active finger sees the same diffusion edges. The other seven cells are not
drawn yet.

## Electrical characteristics

The tables in this section are written by `scripts/datasheet.tcl`, which `make datasheet` runs. The
first holds every row of the specification with its limit, and says for each whether its value came
from the extracted core, the schematic or the model. A row whose bench is not built yet reads
"pending". The second gives the operating point and the main figures of the curves below at each
corner, including the supply current and the DC level of RFOUT_P and RFOUT_N.

<!-- begin: written by scripts/datasheet.tcl -->
Written by `make datasheet` (scripts/datasheet.tcl) from `signoff run signoff/lna.toml`, whose
verdict was SIGNOFF OPEN, and from `signoff sim signoff/sweeps/datasheet.toml` (benches curves_rf and
curves_startup). Do not edit it by hand. The min and max columns are over every corner and mismatch
sample that the row is judged at, and name the place of each. "extracted core" means the whole LNA
simulated around the extracted layout of lna_core, with the other seven cells from their schematics.

### Specification rows

| row | conditions | min | typ (tt) | max | unit | limit | judged at | from |
|---|---|---|---|---|---|---|---|---|
| gain | voltage gain, input pins to mixer load (150 fF per side), differential, at 2.44 GHz | 18.53 (ff_cold) | 19.95 | 21.77 (ss_cold) | dB | at least 11 | 4 corners | extracted core |
| nf | noise figure from .noise on the linearized circuit, worst point of 2.40 to 2.48 GHz | 2.007 (ff_cold) | 2.895 | 3.898 (ss_hot) | dB | at most 4.5 | 4 corners | extracted core |
| s11 | differential S11, 100 ohm reference, mixer load in place, worst point of 2.40 to 2.48 GHz | -17.72 (ff_cold) | -15.23 | -11.18 (ss_cold) | dB | at most -8 | 4 corners | extracted core |
| mu | differential stability factor mu, least value from 10 MHz to 20 GHz, every corner and mismatch sample | 1.365 (ss_hot, sample 3) | 1.474 (mean of 10 samples) | 1.635 (ff_cold, sample 7) |  | at least 1 | 4 corners, 10 samples | extracted core |
| mu_cm | common-mode stability factor mu, least value from 10 MHz to 20 GHz, every corner and mismatch sample | 1.393 (ss_hot, sample 3) | 1.51 (mean of 10 samples) | 1.684 (ff_cold, sample 7) |  | at least 1 | 4 corners, 10 samples | extracted core |
| s12 | differential S12 at 2.44 GHz, 100 ohm references, every corner with mismatch | -54.31 (tt, sample 7) | -54.17 (mean of 10 samples) | -46.28 (ss_hot, sample 9) | dB | at most -25 | 4 corners, 10 samples | extracted core |
| iip3 | input third-order intercept, two-tone run of the complex-envelope model fitted at this corner | -7.513 (ss_cold) | -3.495 | -1.318 (ff_cold) | dBm | at least -12 | 4 corners | model |
| power | supply power after start-up, from a transient, transistors | 11.66 (tt) | 11.66 | 11.66 (tt) | mW | at most 13 | tt | extracted core |
| function_tt | 2.44 GHz tone gain, input pins to mixer load, transient after a supply ramp, typical corner | 19.94 (tt) | 19.94 | 19.94 (tt) | dB | at least 11 | tt | extracted core |
| function | 2.44 GHz tone gain, input pins to mixer load, transient after a supply ramp, every corner | 18.51 (ff_cold) | 19.94 | 21.75 (ss_cold) | dB | at least 11 | 4 corners | extracted core |
| startup_time (tramp=1u) | time from the end of the supply ramp until the supply current stays within 2% of its final value | 0.5251 (ff_cold) | 0.777 | 1.193 (ss_cold) | us | at most 10 | 4 corners | extracted core |
| startup_time (tramp=100u) | time from the end of the supply ramp until the supply current stays within 2% of its final value | 0 (tt) | 0 | 0 (tt) | us | at most 10 | 4 corners | extracted core |
| startup_current (tramp=1u) | supply current after the ramp: the self-biased reference has left its zero-current state | 4.556 (ss_cold) | 6.462 | 7.234 (ff_cold) | mA | at least 1 | 4 corners | extracted core |
| startup_current (tramp=100u) | supply current after the ramp: the self-biased reference has left its zero-current state | 4.556 (ss_cold) | 6.462 | 7.234 (ff_cold) | mA | at least 1 | 4 corners | extracted core |
| model_gain | magnitude of the model's gain error against the transistor AC gain at 2.44 GHz, same corner | 0.0022 (ff_cold) | 0.0042 | 0.0058 (ss_cold) | dB | at most 0.5 | 4 corners | model |
| nf_stretch | noise figure, typical corner, 2.40 to 2.48 GHz | 2.895 (tt) | 2.895 | 2.895 (tt) | dB | at most 3.0 (stretch goal) | tt | extracted core |
| iip3_stretch | input third-order intercept, model, every corner | -7.513 (ss_cold) | -3.495 | -1.318 (ff_cold) | dBm | at least -8 (stretch goal) | 4 corners | model |
| logic_failures | failed checks of the self-checking bench of lna_ctrl around the LNA model | pending | pending | pending |  | at most 0 | - | - |
| logic_reset | output bits of lna_ctrl that are unknown after reset, Icarus | pending | pending | pending |  | at most 0 | - | - |
| flow_violations | routing, DRC and antenna violations of lna_ctrl after the stock OpenROAD flow | pending | pending | pending |  | at most 0 | - | - |
| setup_slack_slow | worst setup slack of lna_ctrl at the slow corner, 50 MHz, 5 % derate, routed | pending | pending | pending | ns | at least 0 | - | - |
| hold_slack_slow | worst hold slack of lna_ctrl at the slow corner, 5 % derate, routed | pending | pending | pending | ns | at least 0 | - | - |
| setup_slack_fast | worst setup slack of lna_ctrl at the fast corner, 50 MHz, 5 % derate, routed | pending | pending | pending | ns | at least 0 | - | - |
| hold_slack_fast | worst hold slack of lna_ctrl at the fast corner, 5 % derate, routed | pending | pending | pending | ns | at least 0 | - | - |
| neut_residual | neutralization residual (Cgd_eff - C_N) / Cgd_eff of the pair at 2.44 GHz, every corner and mismatch sample; negative is over-neutralized | -19.85 (ss_cold, sample 7) | 2.057 (mean of 10 samples) | 19.59 (ff_cold, sample 2) | % | at least -25, at most 25 | 4 corners, 10 samples | extracted core |
| replica_loop_pm | phase margin of the replica loop (DREP, follower, VREP, replica gate), Middlebrook's double injection at the replica's gate line, every corner | 60.56 (ss_hot) | 60.85 | 63.07 (ss_cold) | deg | at least 45 | 4 corners | extracted core |
| sink_loop_pm | phase margin of the sink bias's V_GS/R loop (V_GS device, its drain, follower, resistor), Middlebrook's double injection at the follower's gate, every corner | 88.55 (ff_cold) | 88.81 | 89.23 (ss_cold) | deg | at least 45 | 4 corners | extracted core |
| sink_startup (tramp=1u) | follower sink current a side after the supply ramp: both shares of the sink bias, the reference's and the V_GS/R branch's, have started | 0.8049 (ss_cold) | 0.9852 | 1.107 (ff_cold) | mA | at least 0.65 | 4 corners | extracted core |
| sink_startup (tramp=100u) | follower sink current a side after the supply ramp: both shares of the sink bias, the reference's and the V_GS/R branch's, have started | 0.8049 (ss_cold) | 0.9852 | 1.107 (ff_cold) | mA | at least 0.65 | 4 corners | extracted core |
| idd_spread | settled supply current after a supply ramp, mean plus three sigma over thirty mismatch samples (13 mW at 1.8 V) | 6.098 | 6.436 (mean) | 6.774 | mA | at most 7.22 (3sigma) | tt, 3sigma of 30 samples | extracted core |
| off_current | the LNA's own supply current with EN low, mean over 18 to 20 us after EN falls, from the transient; EN's driver not counted | 0.002065 (tt) | 0.002065 | 0.002065 (tt) | uA | at most 1 | tt | extracted core |
| off_current_corners | the LNA's own supply current with EN low at every corner, reported beside the typical corner's budget | 0.001043 (ss_cold) | 0.002065 | 0.006614 (ss_hot) | uA | at most 1 (stretch goal) | 4 corners | extracted core |
| off_current_hot (temp=85) | the LNA's own supply current with EN low at ff, 1.98 V, 85 C, reported | 0.06736 (ff_cold) | - | 0.06736 (ff_cold) | uA | at most 1 (stretch goal) | ff_cold | extracted core |
| turnon | time from EN rising until the 2.44 GHz tone-burst gain stays within 0.5 dB of its final value, every corner | 0.4341 (ff_cold) | 0.5031 | 0.7357 (ss_hot) | us | at most 2 | 4 corners | extracted core |
| en_restart (en=0 en_at=5u en_to=1 tramp=1u) | supply current 56 us after EN rises, the supply having ramped in 1 us with EN low: the reference restarts from EN as after a supply ramp | 4.556 (ss_cold) | 6.462 | 7.234 (ff_cold) | mA | at least 1 | 4 corners | extracted core |
| en_sink_restart (en=0 en_at=5u en_to=1 tramp=1u) | follower sink current a side 56 us after EN rises, as en_restart: both shares of the sink bias restart from EN | 0.8049 (ss_cold) | 0.9852 | 1.107 (ff_cold) | mA | at least 0.65 | 4 corners | extracted core |
| step | gain step, high-gain minus low-gain gain from the input pins to the load at 2.44 GHz (STEP low, then high), every corner; the part that lna_step_in takes across the pins is not in it | 10.65 (ff_cold) | 10.73 | 11.26 (ss_cold) | dB | at least 10.5, at most 13.5 | 4 corners | extracted core |
| step_source | gain step from the source's EMF to the load at 2.44 GHz, both cells' parts, every corner: the step a receiver sees | 11.8 (ss_hot) | 12.43 | 13.04 (ff_cold) | dB | at least 10.5, at most 13.5 | 4 corners | extracted core |
| s11_low (step=1) | differential S11 in the low-gain mode (STEP high), worst point of 2.40 to 2.48 GHz, every corner and mismatch sample | -11.71 (ff_cold, sample 2) | -11.53 (mean of 10 samples) | -10.64 (ss_cold, sample 4) | dB | at most -10 | 4 corners, 10 samples | extracted core |
| mu_low (step=1) | differential stability factor mu in the low-gain mode, least value from 10 MHz to 20 GHz, every corner and mismatch sample | 1.372 (ss_hot, sample 3) | 1.489 (mean of 10 samples) | 1.67 (ff_cold, sample 7) |  | at least 1 | 4 corners, 10 samples | extracted core |
| mu_cm_low (step=1) | common-mode stability factor mu in the low-gain mode, least value from 10 MHz to 20 GHz, every corner and mismatch sample | 1.399 (ss_hot, sample 3) | 1.519 (mean of 10 samples) | 1.696 (ff_cold, sample 7) |  | at least 1 | 4 corners, 10 samples | extracted core |
| nf_low (step=1) | noise figure in the low-gain mode, from .noise on the linearized circuit, worst point of 2.40 to 2.48 GHz, every corner | 6.629 (ss_cold) | 7.875 | 8.636 (ss_hot) | dB | at most 10 | 4 corners | extracted core |
| power_low (step=1) | supply power after start-up in the low-gain mode, from a transient, transistors | 11.68 (tt) | 11.68 | 11.68 (tt) | mW | at most 13 | tt | extracted core |
| gain_change_settle (step=0) | time from the STEP edge until the output envelope of a 2.44 GHz tone stays within 0.5 dB of its final value, high to low gain (step = 0) and low to high (step = 1), every corner | 1.396 (ff_cold) | 1.821 | 2.743 (ss_hot) | ns | at most 200 | 4 corners | extracted core |
| gain_change_settle (step=1) | time from the STEP edge until the output envelope of a 2.44 GHz tone stays within 0.5 dB of its final value, high to low gain (step = 0) and low to high (step = 1), every corner | 1.206 (ff_cold) | 1.382 | 1.601 (ss_hot) | ns | at most 200 | 4 corners | extracted core |
| gain_change_rating (step=0) | largest |V_GS|, |V_DS| or |V_GD| of the pair, the followers, their sinks and the step switch over the gain change's run, both edges, every corner: the 1.8 V devices' rating | 1.551 (ss_hot) | 1.739 | 1.931 (ff_cold) | V | at most 1.95 | 4 corners | extracted core |
| gain_change_rating (step=1) | largest |V_GS|, |V_DS| or |V_GD| of the pair, the followers, their sinks and the step switch over the gain change's run, both edges, every corner: the 1.8 V devices' rating | 1.552 (ss_hot) | 1.74 | 1.929 (ff_cold) | V | at most 1.95 | 4 corners | extracted core |

### Figures of the curve runs (extracted core)

| corner | supply current (mA) | RFOUT DC level (V) | peak gain (dB) at (GHz) | gain at 2.44 GHz (dB) | low-gain mode's gain at 2.44 GHz, pins to load (dB) | NF at 2.44 GHz (dB) | NF max 2.40-2.48 GHz (dB) | S11 min (dB) at (GHz) | mu min | mu_cm min |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.462 | 0.6887 | 19.95 at 2.44 | 19.95 | 9.224 | 2.841 | 2.895 | -20.83 at 2.541 | 1.473 | 1.509 |
| ss_hot | 5.779 | 0.4882 | 21.71 at 2.46 | 21.69 | 10.53 | 3.804 | 3.898 | -12.72 at 2.512 | 1.374 | 1.402 |
| ss_cold | 4.556 | 0.5436 | 21.81 at 2.47 | 21.77 | 10.51 | 2.534 | 2.6 | -12.64 at 2.512 | 1.453 | 1.485 |
| ff_cold | 7.234 | 0.9034 | 18.58 at 2.38 | 18.53 | 7.876 | 1.981 | 2.007 | -33.89 at 2.541 | 1.62 | 1.67 |

The supply current and the DC level are those of the operating point.

### Start-up (extracted core, 1 us supply ramp)

| corner | settling time after the ramp (us) | final supply current (mA) |
|---|---|---|
| tt | 0.777 | 6.462 |
| ss_cold | 1.193 | 4.556 |

### Two-tone plots

The plot at tt shows the model's sweep build/model/tt.sweep and the transistor points of doc/runs/iip3-cross-check.md.
The plot at ss_cold shows the model's sweep build/model/ss_cold.sweep and the transistor points of doc/runs/iip3-cross-check.md.
<!-- end: written by scripts/datasheet.tcl -->

## Curves

The plots below are written by `scripts/datasheet.tcl` (`make datasheet`) from the benches
`curves_rf` and `curves_startup` of `signoff/sweeps/datasheet.toml`, which simulate the whole LNA around the
extracted core at the kit's corners. Each plot names its run at its foot. The grey band marks
2.40 to 2.48 GHz, and the dashed black line the specification's limit.

![Differential gain against frequency, extracted core](datasheet/gain.png)

The voltage gain from the input pins to the 150 fF load, differential, from 1 to 4 GHz. The drain
tanks are resonated near 2.44 GHz, so the gain peaks from 2.39 GHz (ff_cold) to 2.48 GHz (ss_cold),
at or next to the band, at every corner.

![Noise figure against frequency, extracted core](datasheet/nf.png)

The noise figure from ngspice's `.noise` on the linearized circuit, from 2.2 to 2.7 GHz, with the
source's noise taken at 290 K.

![Differential S11, extracted core](datasheet/s11.png)

The differential input reflection at 100 ohm, from 10 MHz to 20 GHz, with the outputs terminated as in
the S-parameter bench.

![Stability factors, extracted core](datasheet/stability.png)

The stability factor mu of the differential two-port (solid) and of the common-mode two-port (dashed),
from 10 MHz to 20 GHz. Above 1 means unconditional stability for any passive source and load. The
least values over the mismatch samples are in the table above.

![Supply current during start-up, extracted core](datasheet/startup.png)

The supply current through a 1 us supply ramp from 0 V, at tt and ss_cold, with the supply voltage on
the right axis. The reference starts without help, and the settling time of each run is given below
the curve-run table.

![Two-tone output at tt](datasheet/two_tone_tt.png)
![Two-tone output at ss_cold](datasheet/two_tone_ss_cold.png)

The output fundamental and third-order product per tone against the available input power per tone,
at tt and ss_cold. Lines come from the model's two-tone sweep (`build/model/CORNER.sweep`) and points
from the transistor two-tone runs on the extracted core recorded in `doc/runs/iip3-cross-check.md`.
Where either has not been run, the plot says so.

## Using the SPICE view

The SPICE view is `spice/lna.spice` (subcircuit `lna`, which includes `spice/ind_q10.spice`) with the
eight leaf cells netlisted from `xschem/` by `make netlist` into `build/`. Drive EN and STEP from logic on
VDD (the benches use a kit inverter, `benches/lna_fixture.spice`). Instantiate it as the benches do:

```
.include $ROOT/spice/lna.spice

Vdd VDD 0 {vdd}
XLNA VDD 0 RFIN_P RFIN_N RFOUT_P RFOUT_N EN STEP lna

Clp RFOUT_P 0 150f
Cln RFOUT_N 0 150f
```

The easiest way to simulate it is through `signoff`. Copy `signoff/sweeps/datasheet.toml`, replace its benches
with your deck, and run `signoff sim YOUR.toml BENCH --corner tt`. signoff supplies the kit's models for
the corner, the temperature, `{vdd}`, `$ROOT` and the cells, and because of the `[[cell]]` entry it
extracts `lna_core` from `build/layout/lna_core.gds` and simulates that in place of its schematic.
`make netlist layout` builds what it reads.

In plain ngspice, write the project's path in place of `$ROOT`, load the kit with `.lib` (for example
section `tt` of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, written out as a full path),
define `vdd` with `.param`, and include the eight netlists `build/lna_core.spice`, `build/lna_bias.spice`,
`build/lna_gbias.spice`, `build/lna_match.spice`, `build/lna_load.spice`, `build/lna_buf.spice`,
`build/lna_step.spice` and `build/lna_step_in.spice` beside `spice/lna.spice`. Copy the kit's `$PDK_ROOT/sky130A/libs.tech/combined/spinit` to `.spiceinit`
in the folder where ngspice runs. Its `set ngbehavior=hsa` makes ngspice read `nf` as the kit's models
expect, and without it the bias cell's wide PMOS finds no model. For the extracted core, run
`signoff extract signoff/lna_core.toml lna_core` and include `build/extracted/lna_core.spice` in place
of `build/lna_core.spice`. The `.lib` call alone takes about 12 s.

The parameters `lg`, `ls` and `ld` of `lna` set the six lumped inductors. They are tuned on the
extracted core, so leave them at their defaults unless you replace the inductor models.

## Using the model

`model/lna_model.sv` is a real-number SystemVerilog model of the LNA for system simulation of the
receive path. It works on the complex envelope at 2.44 GHz: I and Q are `real` signals that hold the
peak phasor of the differential voltage, one sample per rising edge of `clk`. Its input is the EMF of a
100 ohm differential source (the antenna side), so the model includes the input match. Each sample it
computes

    E' = E + N          the source EMF plus the LNA's own input noise (when noise_en is high)
    Vp = hin E'         the voltage at the input pins
    Y  = a1 Vp + (3/4) a3 |Vp|^2 Vp    the voltage across the mixer load

with hin, a1 and a3 complex and N a seeded Gaussian of density en (V/sqrt(Hz)) per I and Q. A tone of
available power P dBm has an EMF of sqrt(8 * 100 ohm * 1 mW * 10^(P/10)) volts peak.

| port or parameter | type | meaning |
|---|---|---|
| `PARAMS` | string parameter | the corner's parameter file; empty reads the plusarg `+lna_params=FILE` |
| `FS_HZ` | real parameter | the rate of `clk`, which sets the noise per sample (default 640 MHz) |
| `SEED` | int parameter | the noise seed (default 1); the plusarg `+lna_seed=N` overrides it |
| `clk` | input | envelope sample clock |
| `noise_en` | input | adds the input noise when high |
| `emf_i`, `emf_q` | input real | source EMF envelope, V peak, differential |
| `pin_i`, `pin_q` | output real | input pin voltage envelope |
| `out_i`, `out_q` | output real | output envelope at the mixer load |

The parameter files are written by `scripts/characterise.tcl` (the `model` bench of
`signoff/lna.toml`) into `build/model/CORNER.params`, one per corner, from the whole LNA with the
extracted core. Run `make model` for tt, or `signoff run signoff/lna.toml` for all four corners. A
missing, repeated, unknown or non-numeric key stops the simulation with a line starting `error:`.

```systemverilog
lna_model #(.PARAMS("build/model/ss_cold.params"), .FS_HZ(640e6), .SEED(7)) u_lna (
  .clk(clk_env), .noise_en(1'b1),
  .emf_i(ant_i), .emf_q(ant_q),
  .pin_i(), .pin_q(),
  .out_i(mix_i), .out_q(mix_q));
```

Build with Verilator 5 (`verilator --binary` and the `.sv` files, as `make model-bench` does for the
model's own bench). The model holds no memory, so it has no bandwidth: keep the envelope within the
2.40 to 2.48 GHz band. Its compression is a cubic, which follows the transistors up to about 20 dB
under the IIP3. Above that their higher orders add to the products (the two-tone plots above).

The model's gain agrees with the transistors' `.ac` gain within 0.01 dB at every corner (row
`model_gain` above). Its IIP3 comes from a single-tone fit. The transistors' own two-tone run
(`make iip3-cross-check`, extracted core, tones at 2.44 and 2.46 GHz) gives, at -45 dBm a tone, -3.58 dBm at tt and
-7.06 dBm at ss_cold (`doc/runs/iip3-cross-check.md`), where the model gives -3.49 and -7.51 dBm
(`signoff run signoff/lna.toml`). The record's -55 dBm point is not settled: there the IM3 product (-148 dBV
at tt) reads differently with the run's window and time step.

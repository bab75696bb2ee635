# Design notes

Each entry is a design failure met on the way: what failed, its cause, and its fix. The entries up to
"Supply current spread under mismatch" are from the schematic, and those after it from the drawn and
extracted core unless they say otherwise. Each entry names the run that showed it. A run called a scratch bench was made while
designing, on a stand-in or a copy of one block, and is not kept in the project, so its figures cannot
be made again from here. The project's own benches and `make review` repeat the figures that the fixes
rest on.

## Input resonance at 3.3 GHz (scratch bench: .ac of the whole LNA with ideal bias, tt)

The first cut, with Lg = 6.2 nH and Ls = 0.7 nH, matched at 3.3 GHz and gave S11 of -2.6 dB at 2.40 GHz.
The pair's own gate capacitance is only about 0.2 pF (nf = 100, W = 300 um), not the 0.5 pF the match was
sized for. Resonating 0.2 pF at 2.44 GHz takes about 12 nH, whose Q = 10 loss (19 ohm a side) would spend
the noise budget. The fix is C_ex, a 0.2 pF MIM from gate to source in `lna_core`, with Lg = 8.5 nH and
Ls = 1.2 nH; S11 is then -27 dB at 2.44 GHz and the gain 18.8 dB.

## Replica follower level shift (scratch bench: start-up on a stand-in top, ss_cold)

An nfet_01v8 follower (4/0.5 um, 40 uA) from DREP to VREP shifted 0.80 V because of body effect, which put
DREP at about 1.54 V and left the PMOS output MP5 no headroom at 1.62 V. The follower is now an
nfet_01v8_lvt (30 x 4 um, L = 0.5 um), which shifts 0.56 V at tt and 0.63 V at ss_cold.

## Low-threshold PMOS mirror lost current (scratch bench: start-up on a stand-in top, ss_cold)

With pfet_01v8_lvt mirrors, MP5 gave 19 % too little current at ss_cold (I_rep/I_ref of 3.56 against
4.4, with 0.23 V across MP5), because of the lvt device's high output conductance and soft knee. The mirror
is now pfet_01v8 at L = 1 um, within 4 % of its ratio.

## Reference current followed the supply (scratch bench: bias on a stand-in top, tt)

At L = 0.15 um the reference current rose 34 % from 1.62 to 1.98 V, because drain-induced barrier lowering
in MN2, whose drain follows the supply, moved the loop. At L = 0.5 um it rises 6 %.

## Start-up device leaked while running (scratch bench: bias on a stand-in top, ff_cold)

A 0.5/8 um pull-up against a 1 um sense device held the start-up node at 0.67 V at ff_cold, so the
start-up device leaked 4 % of I_ref into the running loop. A 0.42/20 um pull-up with a 4 um sense device
holds it at 6 mV or less, and the leak is under 1e-7 of I_ref.

## Replica loop phase margin of 37 degrees (scratch bench: .ac with the loop broken at the replica's gate)

With 1.8 pF on VREP and nothing on DREP, the follower's output pole fell below the loop's crossover. The
dominant pole is now 3.6 pF on DREP (two 30 x 30 um MIMs) with 0.8 pF on VREP. The scratch bench read
76 degrees, which no kept bench repeats. The `loop` bench on the whole LNA around the extracted core reads
60.7 to 61.6 degrees (see "Replica loop margin on the whole LNA" below).

## Follower transconductance below its budget (scratch bench: `lna_buf` alone into 150 fF, tt)

The follower was budgeted at gm of at least 15 mS at 0.8 mA. An nfet_01v8 at L = 0.15 um only reaches it at
W near 320 um, where its input capacitance (about 0.6 fF/um, gate-to-bulk and gate-to-drain overlap that a
follower with its body at VSS cannot bootstrap) takes most of the drain tank. The follower is 96 um
(11.8 mS, 57 fF), and together with its sink it adds about 0.14 to F against the 0.11 budgeted. The whole
LNA still reads 2.96 dB at tt (`noise`, `make`).

## Follower linearity (scratch bench: `lna_buf` alone, and `tran` with a larger tone, tt)

The follower's IIP3 is about 1.09 V per tone at its input, about -7 dBm referred to the LNA input, where
the plan assumed -2 dBm. The whole LNA's gain drops from 19.13 dB at -30 dBm (`tran`, as kept) to
18.86 dB at -20 dBm and 17.87 dB at -15 dBm (the same deck with the tone raised, not kept).
0.8 mA cannot slew 150 fF plus parasitics at 2.44 GHz beyond about 0.3 V. The fix was left until the
model could judge it, and is in "IIP3 stretch missed at the slow corners" below.

## tran's settling guard voided the dead-bias fault (`tran` under `startup_dead.patch`)

The first guard voided the run whenever the supply current had not settled to 1 % before the tone, so a
circuit whose bias never starts gave no value, which is a crash and not a catch. The guard has a 10 uA
floor, and under the fault the run now reads -49 dB and misses `function_tt`.

## Common-mode stability margin below its budget (`sp`, every corner)

The plan budgets mu_cm at 1.5 or more, to cover the cross corner of fast devices with high MIM that CI
does not run. The schematic gives 1.33 at ss_cold (sample 10, `signoff run`) and 1.39 at ff, 1.98 V, -40 C with high MIM
(`make review`). Both minima sit at the top of the 10 MHz to 20 GHz range and still fall above it, where
the followers and the drain tanks leave little loss. The row's limit of 1 is met everywhere, and a
common-mode kick into both drains rings down to 0.02 % within 15 ns, so the budget is left open for the
extracted core, where it will be measured again.

## The start-up bench voided a dead reference (`startup` under `startup_dead.patch`, tt)

Once the start-up measurement moved into `benches/startmeas.ctl`, its check that the current has settled
within 2 % of its final value failed on a reference that never starts. Its 15 nA drifts by several percent
in the last 10 us, so the run stopped with an error instead of reading a current far under the 1 mA row.
The band now has a floor of 20 uA (2 % of 1 mA), and a current that never leaves it reads a settle time of
0. Under the fault the bench reads 1.4e-5 mA at tt and the current row fails. A known-answer case
(`start_dead` in `tests/transient.group.tcl`) holds it.

## Supply current spread under mismatch (`sp` at tt, ten samples)

The first cut's supply current spread with sigma 0.287 mA over ten samples (4.8 % of 6.04 mA). A scratch
bench that switched off mismatch in every device but one (the kit's `mult` scales only the mismatch draw)
showed where the pair's current spread came from: the replica MR (sigma 0.19 mA of the pair's 4.3 mA),
the reference's PMOS diode MP3 (0.09 mA), its core device MN1 (0.06 mA), then MP4, MN2 and RREF (0.03 to
0.04 mA each). The replica alone at four times its area left sigma at 0.25 mA. The fix gives area to each:
MR has 16 fingers of the pair's 3 um at L = 0.15 um (I_pair/6.5), the pair has 104 fingers so that it
splits into four groups of 26 that end on sources, the reference's NMOS have L = 1 um and its PMOS
L = 2 um at the same W/L, and RREF is 2 x 16.2 um. The `sp` bench of that schematic then read sigma
0.147 mA of 6.43 mA (2.3 %) over its ten samples, against 0.287 mA before, and the larger replica
current cost 0.6 mW (`tran` power 11.6 mW at tt). Ten samples are too few to quote one sigma to two
figures, so the spread is now judged by the project's row `idd_spread`: thirty samples of the settled
supply current at tt (`idd` bench). On the present design, with the extracted core, they read a mean of
6.42 mA and sigma 0.167 mA (2.6 %), mean plus three sigma 6.92 mA against 7.22 mA
(`signoff run signoff/lna.toml`).

## Gate wiring over its budget in the first drawing (`signoff extract signoff/lna_core.toml lna_core`)

The first drawing of `lna_core` held 29.6 fF from each gate to substrate against the 20 fF budget. Two
contacts at each of the 208 finger ends added about 0.06 fF of poly each, a 65 um met4 gate bus ran over
the field (5.5 fF), and the MIM top plates were contacted over their whole area. One contact per finger
end, the gate bus over the first row, MIM top plates contacted along one strip and narrower straps bring
it to 19.8 fF a side, with the gate path at 2.34 ohm a side (budget 2.5).

## C_ex+ reached its gate through C_N-'s top plate (the layout fault's LVS run)

The layout fault (`tests/faults/cn_cross_wire.patch`) lifts each C_N off the other side's gate bus.
Under it, LVS found C_ex+ open too, because the only wire from GP to C_ex+ ran over C_N-'s top plate.
A wire from the gate bus now reaches C_ex+ directly, and the fault opens only the two C_N top plates.

## KLayout's LVS kept the dummies (`make lvs-klayout`)

netgen drops a transistor whose terminals are all on one net, so signoff's LVS matched the first
drawing, while the kit's KLayout deck kept the eight dummy fingers as a W = 24 um device with no partner.
The schematic of `lna_core` now lists the dummies (MD, all terminals on VSS), which changes no simulation,
and both decks match.

## Under-neutralized after extraction (`make neut-centre`, extracted core)

With the 6 x 6 um C_N of the schematic, the extracted pair read +10.7 % at tt and +24.8 % at ff_cold with
-5.2 % at ss_hot, so ff_cold sat at the row's edge. The drawn gate-drain wiring adds 12.5 fF to Cgd and
the cross wires only 3.9 fF to C_N. Centring the spread of the four corners and the MIM corners gave C_N
of 6.35 x 6.35 um, which reads +0.7 % at tt, +16.3 % at ff_cold and -16.9 % at ss_hot.

## NF and S11 missed at the slow corners once extracted (`noise` and `sp` at four corners, extracted)

With the schematic's Lg = 8.5 nH, Ls = 1.2 nH, Ld = 14 nH and R_D = 200 ohm, the LNA around the extracted
core read NF 4.69 dB at ss_hot (limit 4.5) and S11 of -9.4 dB at ss_hot and -9.6 dB at ss_cold, with the
gain peak at 2.23 GHz at tt. The extraction adds about 55 fF to each gate (wiring to substrate, to the
source and to the other gate), which detuned the input. The contributor list of that time ranked each
extracted finger alone, so the pair never showed, and the reasoning here named the larger Lg's loss, the
followers and sinks (0.36 of F at ss_hot together) and R_D. Summed by block, the pair is the largest share
at every corner (see "Noise contributors by block" below); the fixes below hold all the same. Three attempts, each at tt, ss_hot, ss_cold
and ff_cold:
1. Lg = 6.8 nH, Ld = 12.2 nH: NF 2.94 dB at tt and 3.99 dB at ss_hot, S11 -11.0 dB at ss_hot.
2. Lg = 7.2 nH: NF 3.01 and 4.10 dB, S11 -12.2 dB at ss_hot.
3. Lg = 7.2 nH, Ls = 1.4 nH, R_D = 237 ohm (res_high_po 5.73 x 2.9 um): NF 2.95 dB at tt and 4.01 dB at
   ss_hot, S11 -12.6 dB at ss_hot and -12.8 dB at ss_cold, gain 19.7 dB at tt with its peak at 2.43 GHz,
   mu at least 1.30 over ten samples. This is the design as kept.
The higher R_D raises the gain by 1.3 dB, which the IIP3 row will have to carry with the followers.

## IIP3 stretch missed at the slow corners (`model` at four corners, extracted)

The first runs of the model's characteriser gave IIP3 of -5.08 dBm at tt, -7.94 at ss_hot, -9.83 at
ss_cold and -3.40 at ff_cold, so the stretch row (-8 dBm) was missed at ss_cold and held by 0.06 dB at
ss_hot. A scratch copy of the characteriser that also took the drain phasor split the gain compression at
-25 dBm: the pair 0.008 dB and the followers 0.051 dB at tt, 0.018 dB and 0.151 dB at ss_cold. The sink
current follows the constant-gm reference down, from 0.81 mA at tt to 0.58 mA at ss_cold, where the
output sits at 0.46 V. Five attempts on a scratch bench (`lna_buf` alone into 170 fF, a single tone, the
follower's IIP3 per side at its input, tt / ss_cold, against 1.43 / 0.99 V as drawn):
1. Body tied to the source (deep n-well): 1.31 / 0.91 V. The gain rises 0.8 dB, the linearity does not.
2. Class-AB sink, its gate coupled from the opposite drain through 50 to 200 fF with 0.3 to 10 kohm to
   NBIAS: the gain magnitude compresses half as much, but the phase moves more, and the complex IIP3 is
   1.28 to 1.58 V at tt against 1.64 V for the same pair of followers uncoupled.
3. Sink 1.5 times wider (1.2 mA at tt): 1.98 / 1.41 V, but 1.3 mW more, 12.9 mW at tt against 13.
4. lvt follower alone: 1.53 / 1.03 V. It lifts the output 0.08 V, which the sink needs at ss_cold.
5. lvt follower with the sink at 26 times the NBIAS diode (1.07 mA at tt): 1.96 / 1.35 V. This is kept.

With 5, the characteriser gives -2.63 dBm at tt, -5.91 at ss_hot, -7.34 at ss_cold and -1.00 at ff_cold,
the supply draws 6.91 mA at tt (12.4 mW at the operating point), and NF at tt falls from 2.95 to 2.90 dB
(`noise`), since the lvt follower has more gain.

## The characteriser voided the sink fault at ss_cold (`model` under `follower_sink_quarter.patch`)

With five tones at -40, -30, -25, -21 and -18 dBm, the faulted followers compressed so hard at ss_cold
that only the two lowest tones stayed within 15 % of the small-signal gain, and the fit stopped with an
error where the row should have read a low IIP3. A sixth tone fills the gap (-40, -34, -28, -24, -21 and
-18 dBm), and the window went from 40 to 24 cycles to pay for it. Under the fault the model now reads
-14.35 dBm at tt and -17.76 dBm at ss_cold, and `iip3` fails at all four corners (signoff run).

## The characteriser's settling time (`model` at ss_cold, a scratch copy with 40 ns)

The tones start at the operating point, and the gates' DC level, fed through R_B, is still moving when
the window opens. Settling for 40 ns instead of 15 ns moves a3 by 6 % and the IIP3 at ss_cold from
-7.34 to -7.06 dBm, so the short settling reads up to about 0.3 dB low. The 15 ns is kept, since the
transistors' own two-tone run with 50 ns of settling reads -7.22 dBm (`make iip3-cross-check`), between
the two, and a longer run would double the bench's time in CI.

## False third-order products in the two-tone bench (`make iip3-cross-check`, tt, while writing it)

With `reltol=1e-5`, ngspice's step control cut its steps in time with the signal, and the
interpolation onto the uniform grid put false products in the IM3 bins: an IIP3 of -11.3 dBm with an IM3
slope of -0.5 dB per dB. `sweeps/two_tone.sp` keeps the default tolerances with a fixed 10 ps step, and
`benches/twotone.ctl` now refuses a run whose own steps in the window are not all the grid step. The
IM3 then falls 3.00 dB per dB from -65 dBm up.

## Redrawn core: equal edges, split C_N and the source path

The entries below are from the redrawn `lna_core`: C_N+ and C_N- each in two halves in a
common-centroid quad east of the ring, C_ex+ and C_ex- west of it, and dummy fingers at every group end.

## Pair and replica saw different diffusion edges (`startup` at tt, schematic with sa, sb and sd)

A scratch run of the whole LNA with the sa, sb and sd of the first drawing (0.31 um edges, groups of 26
and 8 fingers, no dummies in the groups) read 7.35 mA instead of 6.91 mA at tt. BSIM4 in ngspice takes
an instance's nf fingers as one diffusion: it averages 1/(sa + L/2 + i (sd + L)) and the same in sb over
the fingers, and moves vth0, u0 and vsat from that average against the model's saref and sbref
(1.1 um in the kit's bin for 3 um by 0.15 um). A 26-finger group with 0.31 um edges has most of its
fingers far from the edges and gained 13.6 % of current, an 8-finger half only 1.3 % (scratch deck, one
device of each at V_GS = 0.71 V). The fix gives every group dummy fingers in its own diffusion: one at
each end of a pair group (sa = sb = 0.79 um) and five at each end of a replica half (sa = sb = 2.71 um),
so that both averages are 0.48 per um (the same scratch deck: +16.29 % for a pair group and +16.37 %
for a replica half against sa = sb = sd = 0). Each group is its own instance in the schematic with those sa,
sb and sd = 0.33 um, since one instance of nf = 104 would be one 104-finger diffusion. The supply current
at tt (`signoff sim signoff/lna.toml startup --corner tt --at tramp=1u --samples 0`) now reads
6.829 mA with the stress (`--schematic`), 6.808 mA on the schematic with sa = sb = sd = 0 (a scratch
copy of the configuration), and 6.809 mA extracted, where Magic writes no stress.

## Dummy ties shorted the gate bars (`signoff run signoff/lna_core.toml --only drc,lvs`)

The first met1 block that ties a group's end dummies to its end source strip reached 0.145 um past the
start of the active gate bar instead of stopping short of it. Magic found 1600 met1 spacing errors and
LVS found GP shorted to SP, GN to SN and VREP to VSS. The block now ends 0.145 um before the gate bar.

## Gate wiring over its budget after C_N was split (`signoff extract signoff/lna_core.toml lna_core`)

The first quad drawing held 20.63 fF from each gate to substrate against the 20 fF budget: the wires to
the far row's C_N half and to C_ex ran over the field, and Magic counts a met4 strip over a MIM as wiring
too. Scratch extractions of the layout with parts left out put about 0.7 fF (GP) and 1.0 fF (GN) in the
quad's wiring, the met5 crossing being GN's extra 0.3 fF. Three attempts:
1. Gate buses over their own straps only, C_ex's strip at its edge nearest the ring: 20.38 and 20.42 fF.
2. Each C_N's drain in met3 under its gate wire through the quad, and a tongue of C_ex's bottom plate
   under its gate wire: 20.23 and 20.57 fF.
3. C_ex+ and C_ex- beside the ring level with the gate wires, so that no wire climbs to them, and the
   top-plate strips of C_ex and the outer C_N halves 1.6 um long: 19.45 and 19.73 fF. This is kept,
   and the core's bounding box fell from 3706 to 2780 um^2.

## Over-neutralized after the split (`core_neut` and `neut` at four corners, extracted)

Halves of 4.45 um (the old 6.35 um square's area) read -19.4 % at ss_hot and +16.0 % at ff_cold on the
core alone, and -21.0 % at ss_cold and +19.0 % at ff_cold on the whole LNA. The quad's wiring adds
5.2 fF of gate-drain coupling beside C_N. Halves of 4.42 um read -18.0 to +17.1 % on the core
(`signoff run signoff/lna_core.toml`, four corners, ten samples) and -20.5 to +20.4 % on the whole LNA
(`signoff sim signoff/lna.toml neut --corner C --samples 10` at the four corners).

## Source path resistance costs noise and current (`noise` and `ac` at tt and ss_hot, extracted)

With the drawn source path (0.77 ohm a side) in `lna.spice`, NF reads 3.00 dB at tt and 4.09 dB at
ss_hot, against 2.94 and 4.02 dB with it shorted (a scratch copy of `lna.spice`). The supply current
falls from 6.91 to 6.81 mA at tt, because the replica has no source resistance to match the pair's.

## Supply power without margin (`startup` at tt, extracted core)

The supply drew 6.91 mA at tt, 12.45 mW against the 13 mW limit, and the core's redrawing with equal
diffusion edges could still move it. The pair and the replica (2 x 2.15 + 0.33 mA, through MP5) and
the follower sinks (2 x 1.07 mA, from NBIAS) take 93 % of it. Both were cut, each at tt by the
`startup` bench, at ss_hot by `noise` and at ss_cold by `model`:
1. MP5 154 fingers, sinks 48: 6.49 mA (11.68 mW), NF 4.03 dB at ss_hot, IIP3 -7.62 dBm at ss_cold.
2. MP5 152 fingers, sinks 47: 6.41 mA (11.53 mW), NF 2.97 dB at tt and 4.05 dB at ss_hot, IIP3 -7.74 dBm
   at ss_cold. This is kept; the pair carries 2.03 mA and each follower 0.96 mA at tt.
Both stretch rows still held then, by 0.03 dB (NF at tt) and 0.26 dB (IIP3 at ss_cold), on the core as
first drawn.
3. The redrawn core's source path (0.77 ohm a side, not mirrored in the replica) then took 0.1 mA from
   the pair: 6.32 mA in all (`idd` at tt), NF 3.08 dB at tt and 4.21 dB at ss_hot. MP5 went to 156
   fingers, which gives the pair its 2.03 mA a side again: 6.40 mA and 11.54 mW at tt (`tran` power),
   6.42 mA with the drawn sa, sb and sd (`make idd-stress`), NF 3.06 dB at tt and 4.18 dB at ss_hot,
   IIP3 -7.98 dBm at ss_cold (`signoff run signoff/lna.toml`).
The NF stretch row (at most 3.0 dB at tt) is lost by 0.06 dB: 0.06 dB of it is the drawn source path.
More pair current to win it back would spend the power margin: four more fingers of MP5 added 0.08 mA,
so 160 would give about 6.48 mA and 11.66 mW (an estimate, not run), before the stress and the spread.
The IIP3 stretch row holds by 0.02 dB at ss_cold.

## Start-up pull-up over its rating (`blocker` at ff_cold, and `startup` at four corners)

The pull-up MSP had its gate on VSS and its source on VDD, so it held 1.98 V from gate to source and
1.98 V from drain to source at ff_cold, above the 1.95 V rating. Each attempt was run on `startup` at
tt, ss_hot, ss_cold and ff_cold with 1 us and 100 us ramps:
1. Gate on NG, with a 0.42 / 20 um PMOS diode above MSP: the reference stayed off at ss_cold. NG is
   coupled up to 0.45 V during the ramp, which turns MSD half on, and the diode's drop left SU too low
   for MS.
2. Gate on VSS, with the same diode: every corner starts, but ss_hot settles 20 us after a 1 us ramp.
3. Gate on VSS, with a 4 / 0.5 um diode: ss_cold no longer settles within the run.
4. Gate on NBIAS, which is near VSS until the loop runs, and a 4 / 0.5 um PMOS MSC with its gate on NG
   between MSP and SU: every corner settles within 1.27 us, and once the loop runs MSC holds MSP's drain
   about 1 V above NG. At ff_cold MSP sees 1.15 V from gate to source and 0.36 V from drain to source,
   and MSC 1.66 V from drain to source. This is kept, and the start-up fault, moved onto MS's drain
   wire, still leaves 4e-5 mA at tt and 2e-5 mA at ff_cold.

## Pair V_DS under an out-of-band blocker (`blocker` at ff_cold)

The pair's drains sit 1.68 V above their sources at ff_cold, so a blocker that swings them by 0.27 V
passes the 1.95 V rating. The `blocker` bench drives a differential tone of `pbl_dbm` available from
the 100 ohm source at `fbl` from the operating point for 150 ns, and takes about 70 s a run. At 1.9 GHz
the peak pair V_DS is 1.906 V at -16 dBm, 1.946 V at -14.7 dBm, 1.952 V at -14.5 dBm and 2.000 V at
-13 dBm, so the largest blocker that keeps the pair within its rating at ff_cold is about -14.6 dBm. At
-14.7 dBm the bias devices see at most 1.19 V from gate to source (MP3, and MP4 to MP6 on the same
gate line) and 1.66 V from drain to source (MSC). A 5 GHz blocker of -14.7 dBm moves the peak only to
1.69 V, since the drain tanks pass little of it. The bench is a design bench with no row.
After the input retune, whose stage gain at ff_cold is 0.4 dB higher, the peak pair V_DS is 1.949 V at
-15.0 dBm, 1.952 V at -14.9 dBm, 1.961 V at -14.6 dBm and 1.974 V at -14.2 dBm (`make blocker
BLOCKER_DBM=-15,-14.9,-14.6,-14.2`, in two runs), so the limit is now -15.0 dBm, with the bias devices
at most 1.19 V from gate to source and 1.65 V from drain to source.

## Replica loop margin on the whole LNA (`loop` at four corners)

A loop-break run on the extracted LNA read 57 to 58 degrees against the 76 degrees of the earlier note.
The `loop` bench now measures the loop DREP, follower MF, VREP, replica MR and back to DREP with
Middlebrook's double injection at a zero-valued source between MF and VREP, and reads 60.7 degrees at tt,
60.7 at ss_hot, 61.6 at ss_cold and 60.8 at ff_cold, with the loop gain crossing unity at 68 to 131 MHz
from 27 to 28 dB at 1 kHz (on the core as first drawn). The project's row `replica_loop_pm` holds it at
45 degrees or more at every corner. On the redrawn core, with MP5 at 156 fingers, `signoff run
signoff/lna.toml` reads 60.6 to 61.5 degrees and unity at 69 to 132 MHz.

## Noise contributors by block (`noise` at tt and ss_hot, extracted core)

The contributor list ranked each extracted finger alone, so the pair, whose 208 fingers make 37 % of
F - 1 at tt, never appeared among the five largest. `benches/rfmeas.tcl` now sums the contributors by
block before ranking, and prints every block's share. The five largest blocks, with what each adds to F:

| block | tt | ss_hot |
|---|---|---|
| pair (every core finger) | 0.353 | 0.674 |
| Lg | 0.229 | 0.273 |
| R_D | 0.113 | 0.170 |
| followers | 0.099 | 0.145 |
| sinks | 0.062 | 0.094 |

R_g follows with 5.1 % of the output noise at tt and 3.9 % at ss_hot, then Ls, Ld and R_B.

## The sink fault no longer applied (`signoff run signoff/lna.toml`, faults)

Once `lna_buf` was redrawn with wires and its sink trimmed to 47 fingers, the fault
`tests/faults/follower_sink_quarter.patch` no longer applied, and the run ended SIGNOFF FAIL with the
fault check in error rather than a row missed. The patch now enters the redrawn sink at 12 of its 47
fingers; the fault is caught at every corner, the model's IIP3 reading -17.78 dBm at ss_cold.

## Design sweeps lost their devices after the core's split (`make review`)

`neut_sweep` and `s12_sweep` altered C_N by the instance names `xc1` and `xc2`, and `replica_ratio`
read the currents of `xm1` and `xmr`. Once the core's groups and C_N's halves became instances of their
own, ngspice stopped on the missing names and `make review` recorded no figures for them. The sweeps now
alter all four C_N halves and sum the pair's four groups and the replica's two halves. The schematic's
pair now also carries R_s that the replica does not, and I_pair/(N I_rep) reads 0.961 at 1.8 V
against 0.963 before.

## The datasheet could not read the spread row (`tclsh scripts/datasheet.tcl --reuse`)

The first datasheet run of this revision stopped at `idd_spread`: signoff writes the place of a row
judged on a statistic as `"tt, 3sigma of 30 samples"`, quoted because of its comma, and the datasheet's
reader split each line of `spec/values.csv` on every comma. It now reads the file with tcllib's CSV
reader and gives such a row the two ends of its band about the mean, with tests on both orders, a third
value and a broken quote.

## Follower linearity fell with the resistor corner (`model` at the corners and at ff_cold_rc_high)

The sinks were mirrored from the constant-gm reference alone, whose current falls about as 1/R^2 while
R_D raises the gain, so IIP3 was worst at high resistors: -7.99 dBm at ss_cold and -7.85 dBm at the
crossed corner ff_cold_rc_high (`signoff sim signoff/sweeps/crossed.toml model --corner
ff_cold_rc_high`), against -1.73 dBm at ss_cold with low resistors. The sinks carried 0.96 mA at tt,
0.91 mA at ss_hot, 0.68 mA at ss_cold and 0.72 mA at ff_cold_rc_high (scratch bench: an operating
point of the whole LNA, schematic). A share of the NBIAS diode's current now comes from a V_GS/R
branch in `lna_bias`, whose current falls only as 1/R and rises in the cold, where V_GS rises. At
ss_hot the follower is short of headroom, not of current, so the sinks' current there was to stay as
it was. Three attempts:
1. A self-biased V_GS/R cell (nfet_01v8 V_GS device, follower into R, pfet_01v8 diode mirrored back to
   the V_GS device), on a scratch bench of the cell alone: at ss_cold the diode needs over 1 V and the
   V_GS device 0.7 V, which 1.62 V cannot hold. The follower fell into triode and R read 0.42 V, a
   current that no longer followed V_GS. Dropped.
2. An lvt V_GS device MV fed from the reference's PMOS line, an lvt follower MVF into RV
   (res_high_po 0.5 x 115 um), an lvt PMOS mirror MP8 with MP9 = 2 x MP8 into NBIAS, and MP6 cut from
   20 to 14 fingers: sinks 0.95 mA at tt, 0.76 mA at ss_cold and 0.77 mA at ff_cold_rc_high, but
   0.87 mA at ss_hot (-4 %). IIP3 (`model`) -7.12 dBm at ss_cold and -7.31 dBm at ff_cold_rc_high, and
   -6.41 dBm at ss_hot against -6.08 dBm. RV rises 15 % from tt to ss_hot (high corner, positive
   temperature coefficient) while the threshold falls, so the V_GS/R share fell faster there than the
   reference's. Dropped.
3. MP6 16 fingers, MP9 1.5 x MP8, RV 0.5 x 112 um (75 kohm at tt): the branch gives 9.5 uA of the
   diode's 43 uA at tt (22 %). This was kept until the input network was retuned (see "IIP3 stretch
   after the retune" below), which took the branch's share to 36 %.

With 3, on the extracted core:

| corner | sinks, before | sinks, now | IIP3 (model), before | IIP3 (model), now | supply, now |
|---|---|---|---|---|---|
| tt | 0.96 mA | 0.984 mA | -3.20 dBm | -2.98 dBm | 6.457 mA |
| ss_hot | 0.905 mA | 0.903 mA | -6.08 dBm | -6.10 dBm | 5.808 mA |
| ss_cold | 0.683 mA | 0.762 mA | -7.99 dBm | -7.09 dBm | 4.470 mA |
| ff_cold | 1.007 mA | 1.077 mA | -1.47 dBm | -1.08 dBm | 7.170 mA |
| ff_cold_rc_high (crossed) | 0.720 mA | 0.777 mA | -7.85 dBm | -7.18 dBm | 5.305 mA |

The sinks' current is `startup.isink_ma` (before: the scratch operating point), the supply current
`startup.idd_ma` (`signoff sim signoff/lna.toml startup --corner tt,ss_hot,ss_cold,ff_cold --samples
0`), and IIP3 from `signoff sim signoff/lna.toml model --corner C` and the crossed configuration.
The supply draws 6.457 mA at tt, about 11.64 mW, against 6.40 mA before. NF (`noise`) reads 3.05 dB at
tt and 4.18 dB at ss_hot, as before. Thirty samples at tt (`idd`) give a mean of 6.48 mA and sigma
0.166 mA, mean plus three sigma 6.97 mA against 7.22 mA. The ss_hot figure is 0.02 dB under the old
one, with the sinks 0.3 % under their old current there.

The branch has no state without current of its own: MP7 feeds MV from PG, so it starts with the
reference, settling within the reference's own start-up (1.25 us at ss_hot after a 1 us ramp). The
project's row `sink_startup` holds the sinks' current after both ramps at every corner at 0.65 mA or
more, between the kept design's least 0.762 mA (ss_cold) and the 0.549 mA that the reference's share
alone gives there. The fault `tests/faults/sink_feed_gate.patch` puts MP7's gate on the branch's own
mirror line PV, which makes the branch self-feeding with a state at zero current: it stays off after
the ramp and reads 0.549 mA at ss_cold and 0.772 mA at tt (`startup` on a patched copy), so the row
fails at ss_cold. `signoff run signoff/lna.toml --only faults` catches all three circuit faults: this
one at ss_cold, the dead reference at every corner, and the quarter-width sinks at every corner
(IIP3 -17.07 dBm at ss_cold).

The branch's loop (MV, its drain VF, MVF, RV and back to MV's gate) gains 36 dB. CV (16 x 16 um MIM,
about 0.55 pF) on VF makes its dominant pole: the bench `sinkloop` (Middlebrook's double injection at
the zero-valued VSLP between VF and MVF's gate) reads 88.6 to 89.2 degrees at the four corners with
unity at 7.8 to 14.5 MHz, and 32 to 39 degrees with CV removed (a scratch copy of the bench, schematic).
The project's row `sink_loop_pm` holds it at 45 degrees or more.

Lines that the power-down must reach, with the rail that EN low pulls each to:

| line | devices on it | EN low |
|---|---|---|
| PV | MP8, MP9 (PMOS) | VDD |
| VF, VFG | MVF's gate, CV (NMOS line) | VSS |
| VR | MV's gate (NMOS line), already on VSS through RV | VSS |
| PG | MP7, the branch's only start-up path | VDD, with the reference |

When EN rises, the reference starts, PG falls and MP7 feeds MV again, so the branch re-arms with the
reference and needs no start-up device of its own.

## NF without headroom under the stretch row (`noise`, `sp` and `ac` at four corners, extracted)

With C_ex at 10 x 10 um, Lg = 7.2 nH and Ls = 1.4 nH, NF read 3.06 dB at tt and 4.18 dB at ss_hot
(`signoff run signoff/lna.toml`), so the NF stretch row was missed and blocks still to come have no
share of it. The pair, R_D, the followers and the sinks make half of F - 1, and their share falls as the
gate capacitance falls, since the stage gain rises. C_ex went to 8 x 8 um (0.13 pF) and the input was
retuned around it. Each attempt was run with `signoff sim signoff/lna.toml noise sp ac --corner
tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3` on the extracted core, with C_N as before:
1. Lg = 8.2 nH, Ls = 1.2 nH, Ld = 12.2 nH: NF 2.87 dB at tt and 3.88 dB at ss_hot, S11 at most
   -11.1 dB (ss_hot), gain 21.07 dB at tt with its peak at 2.40 GHz, mu at least 1.376.
2. The same with Ld = 11.8 nH: NF 2.87 and 3.88 dB, gain 21.09 dB, peak still at 2.40 GHz at tt. The
   peak is set by the input, so Ld stays at 12.2 nH.
3. Lg = 8.0 nH, Ls = 1.3 nH: NF 2.86 and 3.86 dB, S11 at most -11.1 dB (ss_hot and ss_cold), gain
   20.61 dB at tt with its peak at 2.43 GHz. This was kept first: 0.5 dB less gain than 1, which the
   followers' IIP3 would pay, for the same NF. Lg = 7.9 nH with Ls = 1.4 nH replaced it (see "IIP3
   stretch after the retune" below).
4. Lg = 7.8 nH, Ls = 1.4 nH: NF 2.87 and 3.84 dB, gain 20.09 dB, but S11 -10.8 dB at ss_cold, with the
   slow corners' gain peak at 2.49 GHz, above the band.
A larger C_ex with a smaller Lg was not run here. At the kept point, with C_N re-centred (below), the
block contributions to F at 2.44 GHz are: pair 0.312, Lg 0.254, R_D 0.097, followers 0.087 and sinks
0.055 at tt; pair 0.591, Lg 0.303, R_D 0.146, followers 0.122 and sinks 0.079 at ss_hot.

| corner | NF | S11, worst of 10 samples | gain | mu, least of 10 samples | mu_cm, least | S12, worst |
|---|---|---|---|---|---|---|
| tt | 2.87 dB | -16.2 dB | 20.58 dB | 1.453 | 1.484 | -54.2 dB |
| ss_hot | 3.86 dB | -11.2 dB | 22.44 dB | 1.369 | 1.394 | -46.0 dB |
| ss_cold | 2.60 dB | -11.1 dB | 22.48 dB | 1.396 | 1.423 | -46.2 dB |
| ff_cold | 1.99 dB | -21.0 dB | 19.10 dB | 1.573 | 1.616 | -50.5 dB |

NF and gain are from `signoff sim signoff/lna.toml noise ac --corner tt,ss_hot,ss_cold,ff_cold
--samples 0`, the rest from `signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold
--samples 10`. `tran` reads 11.58 mW at tt and a tone gain of 19.08 to 22.45 dB, `startup` settles
within 1.27 us and draws at least 4.31 mA at both ramps and four corners, and `idd` over thirty
samples at tt reads a mean plus three sigma of 6.87 mA (`signoff sim signoff/lna.toml idd --corner tt
--samples 30`). The redrawn core passes `signoff run signoff/lna_core.toml` (DRC, LVS, its own row and
the layout fault, whose patch still applies) and `make lvs-klayout`, its bounding box falls from 2780
to 2724 um^2, and its gate wiring to substrate is 19.45 fF (GP) and 19.73 fF (GN)
(`signoff extract signoff/lna_core.toml lna_core`).

The higher gain costs the followers' linearity. The model's IIP3 reads -4.13 dBm at tt, -7.26 at
ss_hot, -9.09 at ss_cold and -2.11 at ff_cold, with its gain within 0.01 dB of the transistors'
(`signoff sim signoff/lna.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0`), so the iip3
row (-12 dBm) holds and the IIP3 stretch row (-8 dBm) is missed at ss_cold by 1.09 dB, where the
10 x 10 um point read -7.99 dBm. Attempt 1 reads -9.54 dBm at ss_cold (the same command at ss_cold
alone), 0.45 dB worse than the kept point. Winning it back is left to the followers' sink bias.

## tran's settling guard at ss_hot after the retune (`tran` at ss_hot)

With the core redrawn, `tran` stopped at ss_hot with "bias still moving before the tone, supply
current drift 0.0101", against its 1 % guard, where the earlier core read 0.46 % (a scratch copy of
the deck that prints the drift). The old Lg and Ls on the new core read 0.96 %, so the redrawn core and
not the tuning moved it. The same scratch deck with its coarse part run from t = 0 reads 1.52 % on the
old core and 1.56 % on the new one, with the same waveform: after the 100 ns ramp the reference starts
at about 0.55 us at ss_hot, and the gate bias, fed from VREP through R_B, then settles with a time
constant of about 0.2 us. Where the coarse steps fall moves the start by tens of nanoseconds, and so
the drift over the microsecond before the tone. The tone now starts at 3 us instead of 2.5 us, which
only lengthens the coarse part: the drift reads 0.02 % at tt, 0.07 % at ss_hot, 0.42 % at ss_cold and
0.02 % at ff_cold (`signoff sim signoff/lna.toml tran --corner tt,ss_hot,ss_cold,ff_cold --samples 0`,
the scratch copy for the drift).

## C_N re-centred after the retune (`core_neut` and `neut` at four corners, ten samples)

With C_ex at 8 x 8 um and halves of 4.42 um, the core alone read -18.07 to +17.09 % and the whole LNA
-20.93 to +19.19 %, both a little over-neutralized at their centre. Halves of 4.41 um read -17.59 to
+17.46 % on the core (`signoff sim signoff/lna_core.toml core_neut --corner tt,ss_hot,ss_cold,ff_cold
--samples 10`) and -20.30 to +19.64 % on the whole LNA (`signoff sim signoff/lna.toml neut --corner
tt,ss_hot,ss_cold,ff_cold --samples 10`). The MIM corner sets the spread: ss_hot and ss_cold carry
high MIM, ff_cold low.

## Low-gain S11 and the drain step (`gain_step` at ss_cold and ff_cold, ten samples)

A gain step taken at the drains changes the gate's Miller capacitance by the neutralization residual
times the drain gain, with the residual's sign set by the MIM corner, so the low-gain input match
could miss. `sweeps/gain_step.sp` puts an ideal resistor `rshunt` from each drain to VCM (the step's
switch and resistor are not drawn yet, so their capacitance is not in it), reads S11 over the band in
that state, and the gain at 2.44 GHz with and without the shunts. At the first retuned point (Lg
8.0 nH, Ls 1.3 nH) even a 2 ohm shunt kept S11 at -10.9 dB or better at both corners. At the kept
point (C_ex 8 x 8 um, Lg 7.9 nH, Ls 1.4 nH, the sinks' bias of "IIP3 stretch after the retune";
`signoff sim signoff/sweeps/gain_step.toml gain_step --corner ss_cold,ff_cold --samples 10 --at
rshunt=2,10,25,67,150`):

| rshunt a side | step, ss_cold | low-gain S11, ss_cold | step, ff_cold | low-gain S11, ff_cold |
|---|---|---|---|---|
| 150 ohm | 9.1 to 9.2 dB | -16.0 dB | 6.3 dB | -13.2 dB |
| 67 ohm | 14.2 to 14.4 dB | -18.1 dB | 10.6 to 10.7 dB | -11.8 dB |
| 25 ohm | 21.6 to 21.8 dB | -20.1 dB | 17.4 to 17.5 dB | -10.7 dB |
| 10 ohm | 29.1 to 29.3 dB | -21.1 dB | 24.6 to 24.8 dB | -10.2 dB |
| 2 ohm | 42.8 to 43.1 dB | -21.7 dB | 38.2 to 38.3 dB | -9.9 dB |

The S11 columns are the worst of the ten samples. Over-neutralized at ss_cold, the match improves as
the drain gain falls. Under-neutralized at ff_cold, it worsens, and it reaches -10 dB only with the
drains nearly shorted: the largest drain step that keeps the low-gain S11 at -10 dB or better at both
corners and every sample lies between 24.6 dB (10 ohm) and 38.2 dB (2 ohm) at ff_cold. At tt, 67 ohm
gives a step of 12.2 dB and S11 of -15.6 dB (`--corner tt --samples 0 --at rshunt=67`). So the low-gain
S11 does not limit the drain step at this point: the whole 12 dB step can be taken at the drains, with
1.8 dB of S11 margin at ff_cold. The hand estimate of the review (about -7 dB at ff_cold) assumed a
larger Miller change than the residual of -20 to +20 % gives on this gate. A fixed shunt gives a step
that moves with the corner, 10.6 dB at ff_cold to 14.4 dB at ss_cold, since R_D moves with the
resistor corner and the ideal shunt does not.

## IIP3 stretch after the retune (`model` at four corners and at ff_cold_rc_high)

With the retuned input (C_ex 8 x 8 um, Lg 8.0 nH, Ls 1.3 nH) and the V_GS/R branch at 22 % of the
sinks' bias, the model's IIP3 read -8.31 dBm at ss_cold, -7.29 at ss_hot, -3.92 at tt and -1.74 at
ff_cold, and -8.52 dBm at the crossed corner ff_cold_rc_high, so the IIP3 stretch row was missed at
ss_cold by 0.31 dB. The slow corners carry high resistors and MIM, and there the stage gain is about
1.9 dB above tt's. Each attempt below was run on a copy of the tree with its change, with `signoff sim
signoff/lna.toml model --corner ss_cold,ss_hot --samples 0` (four corners where given), `signoff sim
signoff/sweeps/crossed.toml model --corner ff_cold_rc_high`, and where the input moved `signoff sim
signoff/lna.toml noise sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0`:
1. The branch's share at 36 % (MP6 13 fingers, MP9 2.5 x MP8): -7.91 dBm at ss_cold, -7.42 at ss_hot,
   -8.23 at ff_cold_rc_high. The sinks carry 0.805 mA at ss_cold and 0.887 mA at ss_hot, 2 % less than
   before the branch there, and 0.985 mA at tt, where the supply draws 6.48 mA (`startup`).
2. The share at 45 % (MP6 11 fingers, MP9 3 x MP8): -7.88 dBm at ss_cold, -7.71 at ss_hot, -8.28 at
   ff_cold_rc_high. The sinks' current at ss_cold rose only from 0.805 to 0.809 mA while ss_hot lost
   another 3 %, so a larger share buys nothing at ss_cold. Why the branch saturates there was not
   run down. Dropped.
3. Ls = 1.4 nH with Lg = 7.8 nH (the share at 22 %): NF 2.86 dB at tt and 3.84 dB at ss_hot, S11 at
   most -10.93 dB (ss_cold), gain 21.85 dB and IIP3 -7.81 dBm at ss_cold. Ls = 1.4 nH with Lg =
   8.0 nH: NF 2.90 and 3.90 dB, S11 at most -11.64 dB, IIP3 -8.03 dBm at ss_cold. The larger Ls lowers
   the input loop's Q and with it the slow corners' gain.
4. Lg = 7.8 nH, Ls = 1.4 nH and the 36 % share: NF 2.86 and 3.84 dB, S11 at most -10.92 dB (ss_cold),
   IIP3 -3.46 dBm at tt, -7.02 at ss_hot, -7.41 at ss_cold, -1.28 at ff_cold and -7.59 at
   ff_cold_rc_high. S11 keeps less than 1 dB to the -10 dB target.
5. Lg = 7.9 nH, Ls = 1.4 nH and the 36 % share: NF 2.88 dB at tt, 3.87 at ss_hot, 2.58 at ss_cold and
   2.00 at ff_cold; S11 at most -11.28 dB (ss_cold); IIP3 -3.55 dBm at tt, -7.10 at ss_hot, -7.54 at
   ss_cold, -1.33 at ff_cold and -7.73 at ff_cold_rc_high; gain 20.10 dB at tt and 21.93 dB at
   ss_cold. This is kept. The whole sign-off run of this revision gives the figures in the README.

## The datasheet's start-up curve lost its input (`tclsh scripts/datasheet.tcl --reuse`)

Once `benches/startmeas.ctl` took the sinks' current `sm_isink` as an input, `sweeps/curves_startup.sp`,
which sources the same measurement, still set only the supply current and the ramp. Its runs stopped
with "plot tran1 has no vector sm_isink", so the datasheet script refused to write, while CI, which runs
no curve deck, stayed green. The curve deck now saves and sets the sinks' current as `benches/startup.sp`
does, and `signoff sim signoff/sweeps/datasheet.toml curves_startup --corner tt,ss_cold` runs.

## Power-down from EN (`off` and `turnon` at four corners, extracted core)

`lna_bias` takes EN (VDD on, VSS off). An inverter of its own (MIP, MIN) makes ENB. EN low pulls PG to
VDD (MPG) and PV to VDD (MPV); NG, DREP, VREP, NBIAS, VF and VR to VSS (MNG, MDR, MVR, MNB, MVFD, MVRD).
The start-up pull-up MSP, which NBIAS at VSS turns on, gets MSE in series on the VDD side, gated by ENB,
and MSU holds SU at VSS, so MS stays off. MSE sits above MSP so that off MSP never holds the whole supply
from gate to source. With the pair off, the drains rise to VDD and the followers' outputs float up with
their sinks off; RFOUT is not pulled down. When EN rises every line is released at once, SU rises
through MSP and MS pulls PG down as after a supply ramp, and the V_GS/R branch restarts from MP7.

`off` ramps the supply with EN high, lets EN fall at 4 us through the fixture's inverter and reads the
LNA's own supply current (`i(vidd)`, a zero-valued source of the fixture, without the mode pins'
drivers) over the last 2 us of a 20 us wait. `signoff sim signoff/lna.toml off --corner
tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3`, and `--corner ff_cold --at temp=85`:

| corner | idd_ua | idd_on_ma | rfout_off_v | drep_fall_us |
|---|---|---|---|---|
| tt | 0.0021 | 6.458 | 1.585 | 0.024 |
| ss_hot | 0.0066 | 5.776 | 1.456 | 0.035 |
| ss_cold | 0.0010 | 4.554 | 1.212 | 0.026 |
| ff_cold | 0.0018 | 7.229 | 1.686 | 0.013 |
| ff_cold at 85 C (ff, 1.98 V) | 0.067 | 8.990 | 1.944 | 0.022 |

RFOUT still creeps up 20 us after EN falls, since the followers then carry only the sinks' leakage: an
operating point with EN low (a scratch deck, schematic, tt) puts it at 1.711 V, VDD - 0.09 V. The
off level is at least VDD - 0.41 V 20 us after EN falls (ss_cold), rising towards VDD - 0.1 V.

`turnon` ramps the supply with EN low, raises EN at 3 us and sends eleven tone bursts (2.44 GHz, -30 dBm,
a window of ten cycles 5 ns after each tone starts) at 0.25 to 3 us and 5 us after EN; the fine step
(10 ps) covers only the bursts (`benches/bursts.ctl`). `signoff sim signoff/lna.toml turnon --corner
tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3`:

| corner | turnon_us | gain_db | ipair_us | ipair_ma | isink_ma | idd_ma | vg_v |
|---|---|---|---|---|---|---|---|
| tt | 0.504 | 20.089 | 0.694 | 2.024 | 0.985 | 6.458 | 0.717 |
| ss_hot | 0.735 | 21.869 | 0.902 | 1.793 | 0.887 | 5.776 | 0.719 |
| ss_cold | 0.719 | 21.919 | 1.259 | 1.312 | 0.805 | 4.554 | 0.766 |
| ff_cold | 0.417 | 18.624 | 0.749 | 2.274 | 1.107 | 7.229 | 0.718 |

`turnon_us` is interpolated between bursts 0.25 us apart; the first burst within 0.5 dB of the last
comes at 0.76 us at most (ss_hot, ss_cold), so the 2 us budget holds without the interpolation. The
gain is within 0.5 dB before the pair's current is within 2 % (`ipair_us`). The supply and sink currents after EN rises equal those
after a supply ramp (`startup`) to four digits at every corner: the reference restarts from EN. The
run at tt took 80 s alone, 72 s of it in the transient's 12900 steps.

The locked figures with EN high, before (the parent revision, and a copy of it for `sp` and for
`startup` at ss_hot and ff_cold) and after, `signoff sim signoff/lna.toml startup loop sinkloop ac
noise sp --corner tt,ss_cold --samples 0 -j 3` and `startup --corner ss_hot,ff_cold`:

| figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| ac.gain_db | 20.103 | 20.103 | 21.933 | 21.933 |
| noise.nf_max_db | 2.8783 | 2.8783 | 2.5836 | 2.5836 |
| sp.s11_max_db | -15.619 | -15.619 | -11.282 | -11.282 |
| sp.s12_db | -53.988 | -53.988 | -46.776 | -46.776 |
| sp.mu_min | 1.4688 | 1.4688 | 1.4491 | 1.4491 |
| sp.mu_cm_min | 1.5019 | 1.5032 | 1.4794 | 1.4798 |
| loop.pm_deg | 60.858 | 60.847 | 63.078 | 63.068 |
| sinkloop.pm_deg | 88.825 | 88.808 | 89.245 | 89.234 |
| startup.idd_ma (both ramps) | 6.4582 | 6.4581 | 4.5542 | 4.5542 |
| startup.isink_ma (both ramps) | 0.98507 | 0.98507 | 0.80474 | 0.80474 |
| startup.settle_us, 1 us ramp | 0.576 | 0.778 | 1.113 | 1.173 |

At ss_hot the 1 us ramp's settling went from 1.247 to 1.094 us and at ff_cold from 0.384 to 0.375 us;
after the 100 us ramp it stays 0 at every corner, and the supply and sink currents are unchanged there
too. All but the start-up time are unchanged to the third digit; the start-up time is the next section.

## The start-up cut moved the start-up time (`startup` at tt, 1 us ramp, bisected on the netlist)

With the switches in, `startup.settle_us` after a 1 us ramp read 0.778 us at tt against 0.576 us before,
and 1.173 against 1.113 us at ss_cold, while ss_hot fell from 1.247 to 1.094 us: the worst corner is
faster, but the figure moved. The supply current approaches its final value more slowly from 1.2 us on
and last leaves the 2 % band 0.2 us later at tt. Each attempt below removed or resized devices in a copy
of the netlist `build/lna_bias.spice` and ran `signoff sim signoff/lna.toml startup --corner tt
--samples 0`:
1. Every new device removed (MSP back on VDD): 0.576 us, as before. The inverter alone: 0.576 us.
2. The PMOS pull-ups MPG and MPV held off, or the NMOS switches gated from VSS: 0.818 and 0.819 us.
   Without MSE: 0.704 us. Without MSE and MSU: 0.577 us. Without MSE and MNG: 0.765 us. So the start-up
   chain's own two devices move it, MSE and MSU about equally.
3. MSU 0.42 / 0.15 um: 0.814 us. MSU 0.42 / 2 um without MSE: 0.712 us. MSU 0.42 / 2 um with MSE 4 /
   0.15 um: 0.742 us. Early in the ramp EN lags VDD, ENB stands about 0.1 V above VSS at 0.3 us and MSE
   drops about 80 mV, so SU charges slower through the 0.42 / 20 um MSP; neither size removes it.
MSE 1 / 0.5 um and MSU 1 / 0.5 um are kept: the start-up time stays at least 8.8 us inside the 10 us row at
every corner and its worst corner improved. Making the start-up chain transparent during a ramp with EN high
(for example a stronger EN-to-ENB inverter at low VDD, or SU's pull-down gated from a delayed ENB) is
left open.

## Off current read 1.5 uA with the trapezoidal rule (`off` at tt, while writing it)

The first `off` read 1.5 to 1.8 uA at tt from 4 to 20 us after EN fell, and -0.37 uA with a 20 ns in
place of a 200 ns step, while an operating point with EN low (a scratch deck, schematic) read 1.0 nA and
no device carried more than 0.12 nA. The current of the LNA's supply source is the sum of every
capacitor's current, and the trapezoidal rule leaves an error on it that does not die out at a coarse
step. With `.options method=gear` the same run reads 2.2 nA, falling with RFOUT's creep, so the bench
runs Gear.

## Devices over their rating with EN low (`blocker` at ff_cold, EN low)

`signoff sim signoff/lna.toml blocker --corner ff_cold --samples 0 --at en=0 --at pbl_dbm=-15.0` (the
bench now skips its dead-bias stop when EN is low, and lists every device of `lna_bias` and the P side's
follower and sink) reads 1.2 nA of supply current at the operating point, the pair's peak V_DS 1.987 V,
and 1.98 V from drain to source on MN2, MP4 to MP7, MP9, MF, MS, MVF and MIN, and from gate to source on
MIP, MPG, MPV, MNG, MDR, MVR, MNB, MSU, MVFD and MVRD. MSP stays at 0.89 V (V_GS) behind MSE, MSC at
0.81 V, MSE at 1.09 V (V_DS), the follower at 0.17 V and its sink at 1.82 V. Any power-down that holds
lines at the rails puts the whole supply on these devices, so the datasheet's absolute maximum ratings
name them; nothing was changed for it.

## The dead start-up caught from EN (`turnon` and `startup` at tt on a patched copy)

The fault `tests/faults/startup_dead.patch` (MS's drain on NG) now has a second entry that fails
`spec:en_restart`. On a copy of the tree with the patch applied and `make netlist layout`, `signoff sim
signoff/lna.toml turnon startup --corner tt --samples 0` reads `turnon.idd_ma` 3.6e-6 mA and
`startup.idd_ma` 5.0e-5 mA, so both `en_restart` and `startup_current` fail (and `en_sink_restart` and
`sink_startup` with them); `turnon.turnon_us` reads the first burst's 0.257 us, since a dead gain never
moves. `signoff run signoff/lna.toml --only faults` was not run: the sink fault reruns `model` at every
corner.

## The gain step's switch: form, size and Ld (`ac` and `noise` at four corners, extracted core)

`lna_step` takes the whole 12 dB step at the drains: "Low-gain S11 and the drain step" above left
1.8 dB of low-gain S11 margin at ff_cold for a 67 ohm shunt, and the cell's own low-gain S11 below
keeps 1.8 dB. Before the cell (the revision that gave `lna` its STEP pin, `signoff sim
signoff/lna.toml ac noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3`) the gain read 20.10,
21.88, 21.93 and 18.64 dB and NF 2.88, 3.87, 2.58 and 2.00 dB at tt, ss_hot, ss_cold and ff_cold.
Each attempt below was run with the same command (`ac` alone where no NF is given); those marked
scratch had the cell's netlist replaced by hand in `build/` and are not kept:
1. A differential shunt DP - R_S/2 - pfet - R_S/2 - DN, R_S/2 of 44.7 ohm (res_high_po W 5.73, L 1.08,
   three legs) and a 155 um pfet (31 x 5 um): step 11.92 (ff_cold) to 12.86 dB (ss_cold). The gain
   fell by 0.42 to 0.61 dB with Ld at 12.2 nH, and by 0.36 to 0.52 dB at 11.8 nH with NF up by 0.02 to
   0.09 dB. Off, the switch's junctions sit behind R_S/2 on each tank and add loss and noise, which
   retuning Ld does not win back. Dropped.
2. The pfet alone across the drains, 54 um (11 x 4.9 um), Ld 11.8 nH (scratch): gain within 0.07 dB and
   NF within 0.016 dB, but a step of 13.15 to 14.37 dB, over 13.5 dB at tt and ff_cold.
3. Each drain to VSS through a MIM and an nfet (scratch): 30 x 30 um cap_mim_m3_1 and a 20 um nfet a
   side, gate on STEP, switch node held at VDD by an ideal 100 kohm: gain within 0.08 dB, but a step of
   11.98 (ff_cold) to 15.33 dB (ss_cold), 3.35 dB wide, more than the 3 dB window. This form also needs
   two 900 um^2 MIMs, whose bottom-plate parasitic (not in the kit's model) loads the drains while off,
   and it loads the common mode when on. Not run further; the shunt across the drains is kept, since
   its pfet's R_on falls at ff_cold (fast, 1.98 V) as R_D does and so narrows the step's spread.
4. The pfet alone, 42 um (9 x 4.67 um): with Ld 12.2, 12.0, 11.8 and 11.6 nH the largest gain change
   was 0.084, 0.062, 0.058 and 0.069 dB; at 11.8 nH NF rose by 0.003 to 0.010 dB and the step read
   11.46 (ss_hot) to 12.55 dB (ff_cold). This was the first cut. Its low-gain two-tone IIP3 was far
   below the high-gain one (next section): the switch carries the whole differential drain swing at
   V_DS near 0. Replaced.
5. R_S/2 of 33.7 ohm (res_high_po W 5.73, L 0.5, three legs) and an 84 um pfet (17 x 4.94 um): the pfet
   carries about half the shunt and so about half the swing. With Ld 11.8, 11.6 and 11.4 nH the largest
   gain change was 0.188, 0.176 and 0.170 dB (ss_hot). Kept, with Ld at 11.4 nH.

The kept point (`signoff sim signoff/lna.toml ac noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0
-j 3`, which also runs `nf_low` at STEP high):

| corner | gain before | gain with the cell, off | change | NF before | NF with the cell, off | change | step |
|---|---|---|---|---|---|---|---|
| tt | 20.10 dB | 19.97 dB | -0.14 dB | 2.88 dB | 2.89 dB | +0.01 dB | 11.97 dB |
| ss_hot | 21.88 dB | 21.71 dB | -0.17 dB | 3.87 dB | 3.90 dB | +0.03 dB | 12.29 dB |
| ss_cold | 21.93 dB | 21.79 dB | -0.15 dB | 2.58 dB | 2.60 dB | +0.02 dB | 12.37 dB |
| ff_cold | 18.64 dB | 18.54 dB | -0.11 dB | 2.00 dB | 2.00 dB | +0.01 dB | 11.96 dB |

The step holds 11.96 to 12.37 dB, 0.4 dB wide, where the ideal 67 ohm shunt spread 10.6 to 14.4 dB:
R_S follows R_D's resistor corner and the pfet's R_on falls where R_D's does. With the cell off the
locked rows of `sp` still hold (`signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold
--samples 10 -j 3`): S11 at most -11.41 dB (ss_cold), mu at least 1.363 and mu_cm at least 1.390
(ss_hot, sample 2), S12 at most -46.26 dB (ss_hot, sample 9). C_N's centring barely moves: the
neutralization residual reads -20.11 to +19.67 % (`signoff sim signoff/lna.toml neut --corner
ss_cold,ff_cold --samples 10 -j 3`), beside -20.30 to +19.64 % before the cell ("C_N re-centred after
the retune").

## Low-gain figures (`ac`, `sp`, `noise` and `tran` with STEP high, extracted core)

From the runs of the kept point above, and `signoff sim signoff/lna.toml tran --corner tt --samples 0
--at step=1 -j 3`. S11, mu and mu_cm are the worst of ten mismatch samples.

| corner | step (`step`) | S11 (`s11_low`) | mu (`mu_low`) | mu_cm (`mu_cm_low`) | NF (`nf_low`) |
|---|---|---|---|---|---|
| tt | 11.97 dB | -15.45 dB | 1.476 | 1.495 | 6.02 dB |
| ss_hot | 12.29 dB | -17.36 dB | 1.371 | 1.392 | 7.11 dB |
| ss_cold | 12.37 dB | -17.46 dB | 1.448 | 1.471 | 5.02 dB |
| ff_cold | 11.96 dB | -11.79 dB | 1.640 | 1.652 | 4.62 dB |

The low-gain supply power is 11.66 mW at tt (`power_low`). The step moves no bias: over the ten
samples of `sp` the supply current spans the same 6.24 to 6.64 mA at tt in both modes. As "Low-gain S11 and the drain step" found with an ideal shunt, the low-gain match improves at the
over-neutralized slow corners and worsens at ff_cold, where it keeps 1.8 dB to -10 dB.

## Two-tone IIP3 in both modes (`two_tone` at tt and ss_cold, STEP low and high, extracted core)

The low-gain IIP3 should stand at least 3 dB above the high-gain one at the same corner. The whole LNA's
two-tone IIP3 (tones at 2.44 and 2.46 GHz, the headline at -55 dBm a tone) was run in both modes with
`signoff sim signoff/sweeps/iip3.toml two_tone --corner tt,ss_cold --at step=0,1 -j 3`, 300 to 330 s a
run. The runs marked scratch used copies of the deck under `build/` with levels of -55, -45, -35 (and
-25) dBm; those at the drains read v(DP) - v(DN) in place of the outputs, over a window from 150 to
200 ns.

| cell, mode, corner | -55 dBm | -45 dBm | -35 dBm | IM3 slope, -55 to -45 dBm |
|---|---|---|---|---|
| kept (84 um, 33.7 ohm), high gain, tt | -3.05 dBm | -3.73 dBm | -3.87 dBm | 3.14 |
| kept, low gain, tt | -2.97 dBm | +1.78 dBm | +4.53 dBm | 2.05 |
| kept, high gain, ss_cold | -7.19 dBm | -7.07 dBm | -7.45 dBm | 2.98 |
| kept, low gain, ss_cold | -8.51 dBm | -1.05 dBm | +1.19 dBm | 1.51 |
| pfet alone (42 um), high gain, tt | -3.64 dBm | -3.83 dBm | -3.92 dBm | 3.04 |
| pfet alone, low gain, tt | -7.09 dBm | -3.59 dBm | -1.40 dBm | 2.30 |
| pfet alone, high gain, ss_cold | -7.30 dBm | -7.15 dBm | -7.54 dBm | 2.97 |
| pfet alone, low gain, ss_cold | -14.63 dBm | -7.93 dBm | -0.62 dBm | 1.66 |
| pfet alone, at the drains, high gain, tt (scratch) | -0.15 dBm | -0.38 dBm | -0.34 dBm | 3.05 |
| pfet alone, at the drains, low gain, tt (scratch) | -7.14 dBm | -3.93 dBm | -2.12 dBm | 2.36 |
| pfet alone, at the drains, high gain, ss_cold (scratch) | -3.93 dBm | -3.92 dBm | -4.23 dBm | 3.00 |
| ideal 140 ohm in place of the cell, low gain, tt (scratch) | -1.67 dBm | -1.76 dBm | -1.78 dBm | 3.02 |
| ideal 140 ohm, low gain, ss_cold (scratch) | -3.99 dBm | -3.90 dBm | -3.73 dBm | 2.98 |

The kept cell's low-gain run at ss_cold reads +5.70 dBm at -40 dBm, where its IM3 passes through a
null, and -3.84 dBm at -20 dBm. A later window (150 to 200 ns, scratch) moved the pfet-alone low-gain
figures at -55 and -45 dBm by under 0.02 dB, so they are not a settling effect.

With a linear shunt the low-gain IIP3 has a clean cubic slope and reads -1.67 dBm at tt and -3.99 dBm at
ss_cold: the pair, whose input swing the drain step leaves as it is, caps the low-gain figure 2.0 dB
(tt) and 3.3 dB (ss_cold) above the high-gain figures of the pfet-alone runs, and 1.4 and 3.2 dB above
the kept cell's, so at tt no drain step can give 3 dB. The switch adds
an IM3 product that rises 2 dB per dB instead of 3, as a term in |v| v would; it rules at -55 dBm,
and at higher levels it partly cancels the pair's own product. Whether it comes from the device or from
the kit's model near V_DS = 0 was not run down. R_S takes about half the swing off the pfet in the kept
cell, which lifted the -55 dBm figure by 4.1 dB at tt and 6.1 dB at ss_cold against the pfet alone. At
-55 dBm the kept cell's low-gain figure stands +0.08 dB (tt) and -1.32 dB (ss_cold) from the
high-gain one, short of +3 dB by 2.9 and 4.3 dB; from -45 dBm up it stands at least 5.5 dB above.

What the step ahead of the pair would need, from these figures and not run: an attenuation of A dB
ahead of the pair raises the input-referred IIP3 of the pair and of the drain switch by A dB, so the
+3 dB target at -55 dBm needs about 3 dB (tt) to 4.5 dB (ss_cold) ahead of the pair, say 5 dB ahead
and 7 dB at the drains, where the smaller drain step also lightens the switch. That attenuation adds
about its own value to the low-gain NF, which reads 7.11 dB at ss_hot with the whole step at the drains,
against a 10 dB budget; it must also hold the input match in both modes, and its off-state load counts
against the high-gain NF and S11 as the drain switch's does.

## The step at the crossed corners (`ac` on `signoff/sweeps/crossed.toml`, extracted core)

The `step` row holds at the four locked corners, where the resistor corner moves with the process
(ss with high resistors, ff with low). Crossed, the step leaves the 10.5 to 13.5 dB window (`signoff
sim signoff/sweeps/crossed.toml ac --corner ss_cold_hv,ff_hot_lv,sf_tt,fs_tt,ss_cold_rc_low,
ss_hot_rc_low,ff_cold_rc_high,ff_hot_rc_high --samples 0 -j 3`, a design run; the crossed
configuration has no step row):

| corner | ss_cold_hv | ff_hot_lv | sf_tt | fs_tt | ss_cold_rc_low | ss_hot_rc_low | ff_cold_rc_high | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| step | 14.18 dB | 10.37 dB | 11.47 dB | 12.32 dB | 9.63 dB | 9.55 dB | 14.27 dB | 13.97 dB |

Cause: half of the shunt is the pfet's R_on, which follows the process and the supply, not R_D's
resistor corner. At the locked corners the two errors cancel; crossed, they add. Not fixed here. A
larger share in R_S tracks R_D better but costs high-gain gain through the switch's junctions behind
R_S (attempt 1 above: 0.36 to 0.52 dB); a gate drive that holds R_on to a res_high_po replica would
track the resistor corner without that cost, and was not tried.

## Gain change with a tone (`gainchange` at four corners, both edges, extracted core)

`benches/gainchange.sp` starts the LNA from its operating point with a 2.44 GHz tone on at full
amplitude, toggles STEP through the fixture's driver 30 ns later and runs 180 ns past the edge;
`benches/gainmeas.ctl` reads the output envelope (the tone's amplitude over one cycle) and each device's
largest |V_GS|, |V_DS| and |V_GD| over the run. A run holds one edge: `step = 0` is high to low gain,
`step = 1` low to high, and the rows take both (`at = { step = [0, 1] }`).

Tone level. The tone is the largest in-band signal at which the high-gain mode keeps every device
within 1.95 V at ff_cold, less 0.5 dB. Before `lna_step` was merged (Ld 12.2 nH, STEP without effect),
the pair's peak V_DS at ff_cold read 1.663 V at -30 dBm, 1.691 V at -27, 1.730 V at -24, 1.850 V at -18,
1.905 V at -16 and 1.966 V at -14 (`signoff sim signoff/lna.toml gainchange --corner ff_cold --samples
0 --at pav_dbm=-30,-27,-24`, then `-18,-16,-14`, on the first cut of the bench). With `lna_step` (step
2669b28, Ld 11.8 nH) it read 1.904 V at -16 dBm, 1.934 V at -15 and 1.949 V at -14.5 (`--at
pav_dbm=-16,-15,-14.5`, on the 12 ps step of attempt 2 below); the pair's V_DS is the largest voltage
at each level. The bench runs at
-15 dBm.

Four attempts failed before the kept form:
1. Both edges in one run at a 10 ps step (60 ns of tone before the edge, 250 ns after it at first, then
   50 and 230 ns): one edge took 28,014 time points and 129 to 138 s of analysis at tt, 137 to 201 s at
   ff_cold beside two other runs, so both edges in one run would pass the 3 minute bound of one run.
   Fix: one edge a run, 40 ns before and 220 ns after the edge, the rows running both.
2. On a 12 ps step every low-to-high run stopped with "the envelope moves by 0.105 dB in the 20 ns before
   the edge" (0.131 dB at ss_cold), where the 0.1 dB flatness check of the span before the edge bit.
   Cause: 12 ps gives 34.15 points a cycle, so the 34-point envelope window is 0.45 % short of a cycle
   and leaves a ripple of that size on the envelope, 0.08 dB from peak to peak (a scratch copy of the
   tt run with 200 ns of tone, the envelope written out; the drift itself was 0.03 dB in 20 ns, from
   the tone's slow shift of the bias: the supply current rose from 6.98 to 7.09 mA in 200 ns).
   Fix: the step is a whole fraction of a cycle, and `gainmeas.ctl` stops unless the step divides a
   cycle into whole points.
3. On the step of a 34th of a cycle (12.06 ps, 21,584 time points) a run took 105 to 127 s of analysis
   with three runs side by side, and 157 to 174 s when the other workers loaded the machine too (`--out
   build/w/gcf`, the same figures as below to 2 mV and 0.03 dB), near the 3 minute bound of one run.
   Fix: a 28th of a cycle (14.64 ps), which misses a peak by at most 0.7 % of the swing, 2 mV on the
   pair's drains at ff_cold.

4. The same step with the kept `lna_step` merged (step 9f0ab53 and 053be57) took 150 to 176 s of
   analysis a run for 17,778 points with the machine loaded by the other workers (`--out build/w/gcs`).
   Fix: 30 ns before the edge (the tone rings up within 10 ns, so the 20 ns flat span fits) and 180 ns
   after it, which reads settling times up to 160 ns; a slower envelope still moving in the last 20 ns
   stops the run. The figures moved by less than 1 mV and 0.1 ns against those runs.

Results on the kept form, with step 9f0ab53 and 053be57 and pd 574d7db merged (`signoff sim
signoff/lna.toml gainchange --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3 --out build/w/gcw`;
both rows met):

| corner | settle, high to low | settle, low to high | change of the envelope | largest voltage | pair V_GD | step switch V_GS, V_GD | follower V_DS | sink V_DS |
|---|---|---|---|---|---|---|---|---|
| tt | 0.84 ns | 0.81 ns | -10.34 / +10.52 dB | 1.741 V (pair V_DS) | 1.117 V | 1.428 / 1.425 V | 1.489 V | 0.986 V |
| ss_hot | 1.15 ns | 0.96 ns | -9.10 / +9.29 dB | 1.554 V (pair V_DS) | 0.940 V | 1.254 / 1.243 V | 1.469 V | 0.784 V |
| ss_cold | 1.02 ns | 0.83 ns | -8.47 / +8.82 dB | 1.641 V (pair V_DS) | 0.983 V | 1.363 / 1.360 V | 1.448 V | 0.810 V |
| ff_cold | 0.77 ns | 0.77 ns | -10.78 / +10.96 dB | 1.932 V (pair V_DS) | 1.292 V | 1.614 / 1.619 V | 1.446 V | 1.191 V |

Each figure is the larger of the two sides and of the two edges; the switch's columns are its largest
magnitude from gate to either of its own ends. The envelope settles within about a nanosecond of the
driver's edge at every corner, far inside the 200 ns budget: the switch turns on or off through
lna_step's own inverter in a few hundred picoseconds and the low-Q drain tank follows within a few
cycles. At -15 dBm the high-gain mode is in compression, so the change of the envelope (8.5 to 11.0 dB)
is smaller than the small-signal step. The largest voltage is always the pair's V_DS in high gain, set
by the tone and not by the edge. Each run took 102 to 146 s of analysis for 14,362 time points, three
runs side by side on a machine shared with two other workers (load about 4.5); the slowest was tt, low
to high, at 146.2 s (`rusage` in the run's log), and the eight runs took 6 min 16 s. The same form
on the first `lna_step` (step 2669b28, `--out build/w/gc28`, 260 ns a run) read settling times of 0.62
to 0.87 ns and at most 1.933 V.

## Device ratings in every mode under an out-of-band blocker (`blocker` at ff_cold)

`benches/blocker.sp` now lists lna_step's switch M1 and its gate inverter M2 and M3 beside the bias
devices, and reads the switch, the pair's two sides and the P side's follower and sink also from their
drain ends, for V_GD (`stepm1r`, `pairpr`, `pairnr`, `buf1r`, `buf2r`). Each mode was run at ff_cold
with `signoff sim signoff/lna.toml blocker --corner ff_cold --samples 0 --at pbl_dbm=LEVELS`, plus `--at
step=1` (low gain) or `--at en=0` (off). The low-gain runs at -12 and -9 dBm were made before pd was
merged (no follower in the list then); those at -9, -6, -3 and +3 dBm, and the high-gain runs at -15
and -14.5 dBm, after it but before the drain-end reads; the runs at -4.5 and -5.0 dBm (low gain), -15
dBm (high gain) and the off runs with every read. Each run took 79 to 126 s of analysis, one to three
runs side by side.

High gain (`--at pbl_dbm=-15,-14.5`, after pd 574d7db was merged): the pair's peak V_DS is 1.948 V at
-15.0 dBm and 1.964 V at -14.5 dBm, and its V_GD 1.309 V at -15.0 dBm (a second run with the pair in the
list, `--at pbl_dbm=-15`), so the limit stays -15.0 dBm, as before `lna_step`. The switch M1,
off with its gate on VDD, sees at most 0.85 V; every other device that does not hold the whole supply
stays within 1.65 V (MSC's V_DS).

Low gain (`--at step=1 --at pbl_dbm=-12,-9`, then `-3,3`, `-9,-6`, `-4.5` and `-5.0`): the shunt
across the drains keeps the pair's V_DS down (1.674 V at -12 dBm, 1.686 V at -9, 1.729 V at -6,
1.774 V at -4.5, 1.834 V at -3, 2.002 V at +3). What binds is the P side's follower M1: its V_DS
(VDD less the lowest RFOUT) is 1.606 V at -9 dBm, 1.892 V at -6 and 1.956 V at -4.5, then 1.972 V at
-3 and +3, where the output reaches the ground rail. The switch M1, on with its gate near VSS, sees
about 1.60 V from gate to the DP end and 1.66 V to the DN end at every level, and at -4.5 dBm the
pair's V_GD is 1.25 V.
At -5.0 dBm the follower's V_DS is 1.944 V, so the low-gain limit is -5.0 dBm, 10 dB above the
high-gain mode's.

Off (`--at en=0 --at pbl_dbm=-15,-5`): the drains sit at VDD and the gates at VSS, so the pair holds the
whole supply from drain to source and from gate to drain at any level, and the blocker adds to it: its
peak V_DS is 1.987 V at -15 dBm and 2.003 V at -5 dBm, and its V_GD, with the gate swinging below VSS,
2.097 V at -15 dBm and 2.349 V at -5 dBm. No blocker level keeps the pair within 1.95 V in this mode.
Every device that does not hold the whole supply stays within 1.82 V at -5 dBm (the sinks, whose
source is on VSS and drain on the floating output, from drain to source and from gate to drain); the
followers see 0.17 V. The pair's V_GD was not in the bench before this change, so the earlier note on
EN low (1.987 V for the pair) read only its V_DS.

The runs above used the first `lna_step` (step 2669b28: the 42 um pfet alone across the drains, Ld
11.8 nH). With its kept form merged (step 9f0ab53 and 053be57: R_S/2 of 33.7 ohm each side of an 84 um
pfet, Ld 11.4 nH; the switch now read between its own ends SA and SB), the limits were checked again:
in high gain the pair's V_DS reads 1.947 V at -15.0 dBm and 1.963 V at -14.5 dBm (`--at
pbl_dbm=-15,-14.5`), so the limit stays -15.0 dBm; in low gain at -5.0 dBm the follower's V_DS reads
1.938 V and the pair's 1.718 V (`--at step=1 --at pbl_dbm=-5`), so the limit is at least -5.0 dBm; -4.5
dBm was not run again. The off mode does not involve the switch and was not run again.

Devices that hold the whole supply (1.98 V at ff_cold), for the datasheet's absolute maximum ratings:
- high gain: lna_step's gate inverter, M3 from drain to source and M2 from gate to source; lna_bias's EN
  inverter, MIP from drain to source and MIN from gate to source; MSE from gate to source;
- low gain: the same, with lna_step's M2 from drain to source and M3 from gate to source;
- off (STEP low): the pair from drain to source and from gate to drain; lna_step's M3 and M2 as in high
  gain; from drain to source MN2, MP4 to MP7, MP9, MF, MS, MVF and MIN, and from gate to source MIP,
  MPG, MNG, MDR, MVR, MNB, MSU, MPV, MVFD and MVRD (as `Devices over their rating with EN low` lists).
Beyond the whole supply, in low gain the blocker pushes lna_step's STEPB below VSS through the switch's
gate capacitance, which M3 (1 um wide) does not hold at 1.9 GHz: M2's V_DS reads 2.004 V at -12 dBm,
2.025 V at -9, 2.049 V at -6 and 2.070 V at -3 with the first cell, and 2.121 V at -5 dBm with the kept
one, whose switch is twice as wide. In high gain STEPB rises 3 mV above VDD at -15 dBm (M3 1.983 V).
This is lna_step's own node and was not changed here.

## Part of the step ahead of the pair (`two_tone`, `ac`, `noise` and `sp` at STEP low and high, extracted core)

The low-gain two-tone IIP3 should stand at least 3 dB above the high-gain one at tt and ss_cold. A
new leaf cell `lna_step_in` shunts the input pins in the low-gain mode, R/2 - nfet - R/2 across
RFIN_P and RFIN_N with the gate on STEP, and `lna_step`'s R_S/2 grew to take the drain step down to
match. The shunt sits ahead of the blocking capacitors, where the pins rest at VSS: after them, at
the gates' 0.72 V bias, a 20 um nfet with its body on VSS reads 110 ohm at tt and 720 ohm at ss_cold
(scratch deck, V_GS = VDD), while with its channel at 0 V it reads 38 ohm at tt and 37 ohm at
ss_cold, so about 19 ohm for the 40 um of the kept cell.

`ac` now also prints `gain_src_db` and `step_src_db`, the gain and the step from the source's EMF.
`ac.step_db`, which the `step` row reads, takes the gain from the pins' voltage, and a shunt across
the pins lowers that voltage with the signal: it does not see the part of the step ahead of the pair.
With the drain cell alone the two agree within 0.6 dB (the drain step moves the input impedance through
the neutralization residual). Both are given below; the `step` row is unchanged.

Each attempt was run with `signoff sim signoff/lna.toml ac --corner tt,ss_hot,ss_cold,ff_cold
--samples 0 -j 3`; "before" is the gain before `lna_step` (20.10, 21.88, 21.93 and 18.64 dB). The
two-tone runs are `signoff sim signoff/sweeps/iip3.toml two_tone --corner tt,ss_cold --at step=0,1
-j 3 --out build/w/NAME`. With the drain cell alone at R_S/2 = 66 ohm (the input cell's gate on VSS,
a scratch copy of `lna.spice`), `step_src_db` reads 8.95, 8.94, 9.08 and 8.78 dB at tt, ss_hot,
ss_cold and ff_cold, which gives the input part's share in each attempt.
1. Input: R/2 61 ohm (res_high_po W 5.73, L 0.88, two legs), nfet 20 um (5 x 4 um). Drain: R_S/2 66 ohm
   (W 5.73, L 1.06, two legs), pfet 84 um as before, Ld 11.4 nH. `step_db` 9.38 (ff_cold) to 10.15 dB
   (ss_cold), `step_src_db` 10.67 (ss_hot) to 11.64 dB (ff_cold), 11.15 at tt. High-gain gain 19.96,
   21.69, 21.76 and 18.53 dB. Two-tone (`a1_tt`): at -55 dBm, high gain -2.65 dBm (tt) and -7.18 dBm
   (ss_cold), low gain -0.49 and -4.84 dBm, so +2.16 and +2.34 dB; the low-gain IM3 slope from -55 to
   -45 dBm is 1.58 (tt) and 2.03 (ss_cold).
2. Input: R/2 54 ohm (L 0.63), nfet 40 um (9 x 4.44 um). Drain: pfet 134 um (27 x 4.96 um) for a
   smaller share of the drop, R_S/2 73 ohm (L 1.31). High-gain gain 19.81, 21.49, 21.59 and 18.40 dB,
   0.29 to 0.39 dB under "before", with the drain peak moved to 2.42 GHz at tt; Ld 11.0 and 10.7 nH (set
   in `lna.spice` for the run) read
   at best 21.52 dB at ss_hot (-0.36 dB) and 21.59 dB at ss_cold (-0.34 dB). Over the 0.3 dB budget:
   the wider switch's junctions behind R_S load the tanks. Dropped, no two-tone run.
3. The input of 2 with the drain of 1: `step_src_db` 11.12 to 12.29 dB, but the low-gain S11
   (`signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --at step=1 -j 3`)
   reads -9.76 dB at ss_cold, over -10 dB before any mismatch. Dropped.
4. Input R/2 66 ohm (L 1.06, two legs) with the 40 um nfet, drain as in 1. The input part gives 2.35,
   1.87, 2.00 and 3.04 dB at tt, ss_hot, ss_cold and ff_cold.
   `step_db` 9.38 to 10.15 dB, under the `step` row's 10.5 dB at every corner; `step_src_db` 10.81
   (ss_hot) to 11.82 dB (ff_cold), 11.30 at tt. Low-gain S11 (`sp --samples 10 --at step=1`) at most
   -10.37 dB (ss_cold, sample 7), mu at least 1.370; low-gain NF 6.30 to 8.24 dB (ss_hot). Two-tone
   (`a4_tt`): low gain +0.31 dBm (tt) and -5.04 dBm (ss_cold) at -55 dBm against -2.26 and -7.14 dBm
   at high gain, so +2.57 and +2.10 dB. Not kept: the `step` row reads the pins (above).
5. Input as in 4, drain R_S/2 48 ohm (W 5.73, L 1.27, three legs), so that the drain step alone holds
   the `step` row. Kept; its figures follow.

The kept point (attempt 5), high gain: `signoff sim signoff/lna.toml ac noise sp --corner
tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/w/a5_hi`; low gain: `signoff sim
signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 10 --at step=1 -j 2 --out
build/w/a5_splow` (S11, mu and mu_cm the worst of ten samples) and the `nf_low` row of the first run.

| corner | gain before | gain, cells off | change | NF before | NF, cells off | change | `step_db` | `step_src_db` | S11 low | NF low |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20.10 dB | 19.95 dB | -0.15 dB | 2.88 dB | 2.90 dB | +0.02 dB | 10.73 dB | 12.46 dB | -11.34 dB | 7.91 dB |
| ss_hot | 21.88 dB | 21.69 dB | -0.19 dB | 3.87 dB | 3.90 dB | +0.03 dB | 11.16 dB | 11.85 dB | -10.83 dB | 8.68 dB |
| ss_cold | 21.93 dB | 21.77 dB | -0.16 dB | 2.58 dB | 2.60 dB | +0.02 dB | 11.26 dB | 12.13 dB | -10.48 dB | 6.67 dB |
| ff_cold | 18.64 dB | 18.53 dB | -0.11 dB | 2.00 dB | 2.01 dB | +0.01 dB | 10.65 dB | 13.05 dB | -11.48 dB | 6.95 dB |

With the cells off, S11 reads at most -11.18 dB (ss_cold), mu at least 1.374 and S12 at most
-46.39 dB (ss_hot), nominal; in the low-gain mode mu is at least 1.371 and mu_cm 1.395 (ss_hot,
sample 8). The input cell draws no current. `tran` (low-gain power) was not run.

Two-tone of the kept point (`signoff sim signoff/sweeps/iip3.toml two_tone --corner tt,ss_cold --at
step=0,1 -j 3 --out build/w/a5_tt`), IIP3 at each level and the IM3 slope from the level before:

| mode, corner | -55 dBm | -45 dBm | -40 dBm | -35 dBm | -30 dBm | -25 dBm | -20 dBm |
|---|---|---|---|---|---|---|---|
| high gain, tt | -2.29 dBm | -3.59 dBm (3.26) | -3.71 dBm (3.05) | -3.80 dBm (3.03) | -4.00 dBm (3.07) | -4.61 dBm (3.22) | -6.16 dBm (3.50) |
| low gain, tt | -0.87 dBm | +5.11 dBm (1.80) | +7.79 dBm (1.93) | +8.64 dBm (2.66) | +7.37 dBm (3.51) | +7.14 dBm (3.09) | +7.83 dBm (2.72) |
| high gain, ss_cold | -7.15 dBm | -7.06 dBm (2.98) | -7.17 dBm (3.04) | -7.42 dBm (3.09) | -7.39 dBm (2.97) | -8.19 dBm (3.26) | -9.42 dBm (3.23) |
| low gain, ss_cold | -6.40 dBm | -0.43 dBm (1.81) | +3.80 dBm (1.31) | +3.18 dBm (3.25) | +5.23 dBm (2.18) | +3.29 dBm (3.78) | +0.87 dBm (4.00) |

At -55 dBm the kept point's low-gain figure stands +1.42 dB (tt) and +0.75 dB (ss_cold) above the
high-gain one, against +0.08 and -1.32 dB with the whole step at the drains, and short of +3 dB by
1.6 and 2.3 dB; from -45 dBm up it stands at least 6.6 dB above. Attempt 4 (`a4_tt`, the same levels):

| mode, corner | -55 dBm | -45 dBm | -40 dBm | -35 dBm | -30 dBm | -25 dBm | -20 dBm |
|---|---|---|---|---|---|---|---|
| high gain, tt | -2.26 dBm | -3.59 dBm (3.27) | -3.71 dBm (3.05) | -3.80 dBm (3.03) | -3.99 dBm (3.07) | -4.60 dBm (3.22) | -6.15 dBm (3.50) |
| low gain, tt | +0.31 dBm | +7.22 dBm (1.62) | +7.22 dBm (3.00) | +6.10 dBm (3.45) | +5.21 dBm (3.35) | +4.86 dBm (3.14) | +5.31 dBm (2.81) |
| high gain, ss_cold | -7.14 dBm | -7.05 dBm (2.98) | -7.17 dBm (3.04) | -7.41 dBm (3.09) | -7.38 dBm (2.97) | -8.18 dBm (3.26) | -9.41 dBm (3.23) |
| low gain, ss_cold | -5.04 dBm | -0.12 dBm (2.02) | +2.52 dBm (1.95) | +2.06 dBm (3.19) | +6.22 dBm (1.34) | +9.96 dBm (1.51) | +4.08 dBm (5.37) |

Which switch sets the low-gain figure, on attempt 1 (scratch: the cell's netlist in `build/` replaced
by hand for one run, levels -55, -45 and -35 dBm, STEP high):

| run | -55 dBm | -45 dBm | -35 dBm | IM3 slope, -55 to -45 dBm |
|---|---|---|---|---|
| attempt 1, tt | -0.49 dBm | +6.61 dBm | +6.19 dBm | 1.58 |
| input nfet as an ideal 38 ohm, tt | +0.69 dBm | +7.06 dBm | +5.81 dBm | 1.73 |
| input nfet as an ideal 38 ohm, ss_cold | -5.17 dBm | -0.14 dBm | +2.46 dBm | 1.99 |
| drain pfet as an ideal 68 ohm, tt | +2.79 dBm | +1.31 dBm | +0.99 dBm | 3.30 |

With a linear drain shunt the product falls 3 dB per dB and the pair, with the input part ahead of it,
reads +1.0 to +2.8 dBm at tt, at least 3.6 dB above the high-gain -2.65 dBm. The drain pfet's
|v| v product still sets the -55 dBm figure at both corners; the input nfet costs 1.2 dB at tt at
20 um, hence 40 um in attempts 2 to 5.

The lone switch (the 84 um pfet between two sources about a common level, gate on VSS, body on VDD,
DC operating points at +v and -v; scratch decks run with `ngspice -b`). The odd chord conductance
(i(+v) - i(-v))/2v falls from 16.011 mS by 1.0e-6 S at 2 mV, 1.0e-5 S at 16 mV and 9.8e-5 S at
128 mV at tt (1.4 V), linear in |v|: a term in v |v|, which a device analytic at V_DS = 0 cannot have
(its odd part changes as v^2). Body on 1.4 V instead reads 1.1e-4 S at 128 mV on 17.7 mS, about the
same share, so the body's bias does not set it. At ss, -40 C, 1.25 V (a level assumed for the
drains) and body on 1.62 V the conductance is 7.45 mS and it rises by 4.6e-4 S at 128 mV, 6.2 %,
ten times the tt share with the opposite sign: the pfet is short of gate drive there, which is why
ss_cold is the worse corner. At tt the sign also turns with L (equal R_on, W scaled with L): -0.61 % at 0.15 um, -0.07 % at 0.16, +0.34 % at 0.17,
+2.4 % at 0.3 and +2.9 % at 0.5 um; at ss_cold L = 0.16 and 0.17 um read +6.6 % and +7.0 %, so no
length cancels it at both corners, and none was tried in the LNA. The 40 um input nfet with its
channel at 0 V, V_GS = 1.8 V and body on VSS loses 3.0e-3 S of 52.4 mS at 128 mV (5.7 %) at tt,
nine times the drain pfet's share there; its share of the input shunt's drop is an eighth.

6. After the kept point, scratch: the input of 4 and a drain pfet of 109 um (21 x 5.19 um, R_on about
   52 ohm at tt) with R_S/2 56 ohm (W 5.73, L 1.70, three legs), so that the pfet takes 32 % of the
   drop instead of 41 %. At Ld 11.4 and 11.2 nH (`a6_ac_11.4`, `a6_ac_11.2`) the high-gain gain reads
   19.88, 21.59, 21.69 and 18.46 dB, and 19.90, 21.61, 21.69 and 18.49 dB: at 11.2 nH 0.20, 0.28,
   0.24 and 0.16 dB under "before", and `step_db` 10.68, 11.24, 11.35 and 10.52 dB (`step_src_db`
   11.92 to 12.94 dB). Two-tone at 11.2 nH (`a6_tt`, `-j 2`):

| mode, corner | -55 dBm | -45 dBm | -40 dBm | -35 dBm | -30 dBm |
|---|---|---|---|---|---|
| high gain, tt | -2.09 dBm | -3.53 dBm (3.29) | -3.67 dBm (3.05) | -3.76 dBm (3.04) | -3.96 dBm (3.07) |
| low gain, tt | -0.01 dBm | +6.55 dBm (1.69) | +7.28 dBm (2.71) | +6.43 dBm (3.34) | +5.50 dBm (3.37) |
| high gain, ss_cold | -7.07 dBm | -7.00 dBm (2.99) | -7.11 dBm (3.04) | -7.35 dBm (3.09) | -7.32 dBm (2.97) |
| low gain, ss_cold | -3.32 dBm | +2.01 dBm (1.93) | +5.22 dBm (1.72) | +3.08 dBm (3.86) | +8.53 dBm (0.82) |

   At -55 dBm that is +2.08 dB at tt and +3.75 dB at ss_cold: the target holds at ss_cold and is
   missed by 0.9 dB at tt. Not kept in this revision: it leaves 0.02 dB to the `step` row at ff_cold
   and 0.02 dB to the 0.3 dB gain budget at ss_hot. With it (scratch, `noise sp --samples 0` and `sp
   --samples 10 --at step=1`, `a6_hi` and `a6_splow`): NF 2.90, 3.91, 2.61 and 2.01 dB (+0.01 to
   +0.04 dB), low-gain NF 6.74 to 8.76 dB (ss_hot), S11 at most -11.23 dB, low-gain S11 at most
   -10.50 dB (ss_cold, sample 7), low-gain mu at least 1.371 and mu_cm 1.396 (ss_hot). A slightly
   smaller R_S/2 would give the step its margin at some cost in IIP3; that is the next run.

The model's bench still runs with the new cell (`signoff sim signoff/lna.toml model --corner tt
--samples 0 -j 1 --out build/w/a5_model`, kept point): IIP3 -3.50 dBm, gain error 0.004 dB.

What is left. The drain pfet's |v| v product sets the low-gain figure at -55 dBm at both corners; the
input part is capped near 3 dB by the low-gain S11 (by hand, a plain shunt across a 50 ohm source
reaches -10 dB at about 3.3 dB), and a wider pfet costs high-gain gain through its junctions behind
R_S. Attempt 6 meets the target at ss_cold and misses it by 0.9 dB at tt, on the edge of the `step`
row and of the gain budget. Attempt 4 comes within 0.4 dB (tt) and 0.9 dB (ss_cold) of it with a step
of 10.8 to 11.8 dB from the source, but 9.4 to 10.2 dB at the pins, which is what the `step` row reads;
whether the row should read the step from the source (`ac.step_src_db`) is the specification's to
decide. Not tried: more gate drive for the drain switch at ss_cold (in the lone-switch deck it has
7.45 mS there against 16.0 mS at tt), and a series element in the input path in the low-gain mode,
which would let the input part grow without the S11 cap.

## The switch gate of lna_step fell below VSS under a blocker (`blocker` at ff_cold, low gain)

In the low-gain mode a -5 dBm out-of-band blocker pulled lna_step's STEPB below VSS through the
switch's gate capacitance, since the drains' common-mode swing reaches M1's channel and the 1 um M3
could not hold the node at 1.9 GHz; M2 then held 2.121 V from drain to source (`signoff sim
signoff/lna.toml blocker --corner ff_cold --samples 0 --at step=1 --at pbl_dbm=-5`). The inverter is
now 8 um and 4 um wide, and a 20 x 20 um MIM (CSB) from STEPB to VSS holds the node; the figures of
that run on the fixed cell are in the datasheet's absolute maximum ratings.

## The restart from EN on the turnon bench took over three minutes (`signoff run signoff/lna.toml`, faults)

`en_restart` and `en_sink_restart` first read `turnon`. Under the dead start-up fault that bench's runs
took 163 to 193 s at ss_hot, ss_cold and ff_cold, since the dead reference leaves the tone bursts on a
circuit with no bias, over the 3 minute bound for one run. The two rows now read `startup` with EN low
through a 1 us supply ramp and rising at 5 us (`at = { en = 0, en_at = "5u", en_to = 1, tramp = "1u" }`),
a run of a few seconds, which is also what "as after a supply ramp" asks. `turnon` still prints both
currents.

## A row with a single `at` value stopped the datasheet test (`tclsh tests/run.tcl`)

The test that lists every row of `signoff/lna.toml` expected each `at` value to be a list, and the
power-down's `at = { temp = 85 }` stopped it with a Python error. It now reads a single value as a sweep
of one point, as signoff does.

## lna_step_in's switch held the whole supply from gate to channel (`gainchange` and `blocker` at ff_cold)

With its gate on STEP and its channel at the pins' 0 V, the input switch's V_GS in the low-gain mode
was the whole VDD, 2.00 to 2.01 V at ff_cold under a -2.5 to -1 dBm blocker (`signoff sim
signoff/lna.toml blocker --corner ff_cold --samples 0 --at pbl_dbm=-2.5,-1 --at step=1`), over the
1.95 V rating that the gain-change row holds every step switch to. Its gate now sits on a res_high_po
divider at nine tenths of STEP (10 and 90 kohm, 20 uA in the low-gain mode). Its V_GS reads 1.74 V in
the gain change at ff_cold (`signoff sim signoff/lna.toml gainchange --corner ff_cold --samples 0 --at
step=1`), the step from the source 11.80 to 13.04 dB and the low-gain S11 at most -10.64 dB over ten
samples at ss_cold and ff_cold (`ac` at four corners, `sp --corner ss_cold,ff_cold --samples 10 --at
step=1`).

## The pair's low-gain linearity stays short of its target (`make iip3-cross-check`, both modes)

With both step cells as built (the input switch's gate at nine tenths of STEP, lna_step's gate line
held by CSB), the records `doc/runs/iip3-cross-check.md` (`make iip3-cross-check`) and
`doc/runs/iip3-low-gain.md` (`make iip3-cross-check IIP3_STEP=1`) read, at -55 dBm a tone, -2.31 and
-1.59 dBm at tt and -7.17 and -6.00 dBm at ss_cold in the high- and low-gain modes: +0.72 and +1.17 dB,
against the +3 dB that the low-gain figure should stand above the high-gain one. The high-gain IM3
falls 3 dB per dB; the low-gain one falls 1.8 dB per dB from -45 to -55 dBm, the switches' v|v| product
of "Part of the step ahead of the pair". From -45 dBm a tone up the low-gain figure stands 6.8 dB or
more above the high-gain one at both corners. The lower gate drive of the input switch cost about
0.7 dB at tt against attempt 5 of that section (+1.42 dB). The item stays in `signoff/pending`
(`pair_linearity`) with these figures.

## The datasheet could not read a swept row's samples (`tclsh scripts/datasheet.tcl --reuse`)

The low-gain rows are swept (`at = { step = 1 }`) and sampled, and signoff writes their places as
"ss_cold step=1 sample 4", the condition before the sample number. The datasheet script read only
"CORNER sample N KEY=VALUE" and stopped with "unparsed place". It now takes the condition on either side
of the sample number, and a test (`datasheet/table_swept_samples`) checks both orders of two values and
that a condition on both sides still fails.

## The curve deck lost its noise plot behind a second ac run (`signoff sim signoff/sweeps/datasheet.toml curves_rf --corner tt`)

The low-gain gain curve first ran as a second `ac` before the noise analysis, and the noise plot the
deck names as `noise1` then held no frequency sweep, so `rfmeas.ctl` stopped. The low-gain `ac` now
runs after the noise analysis, with STEP set back to its first level before the S-parameters.

## The reference stayed off for tens of microseconds after a supply dip (design runs, extracted core)

A dip of VDD to 0.5 to 0.8 V that did not reach 0 V, with EN held high, left the LNA at a few percent of
its supply current for 12 to 68 us after VDD returned at 1.62 V and -40 C, where a ramp from 0 V starts
it within 1.6 us. Cause: the V_GS/R branch keeps its own state through the dip and holds NBIAS near
0.75 V, and the start-up pull-up MSP has its gate on NBIAS, so SU charges by leakage alone. Fix, for
now, in the datasheet's operating conditions: hold EN low through the dip and raise it once VDD is back
in range, which restarts the reference as after a ramp. The circuit is unchanged and no bench keeps
the dip.

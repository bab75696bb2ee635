Design review
=============

The design review of the plan was held before any circuit existed. Its readers had no part in the plan
and worked only from the requirements and the plan, by hand, and reported only faults that they could show
with a concrete failing case. A second round read the plan and the specification again, also without
simulation, and a third read the layout step and the first cut as built. Later reviews read the built
design, its repairs, the change that wins back the noise and linearity headroom (the fifth round of
the plan's review), and the plan's fourth round, on the modes, the control logic and the balun, whose
logic finding stands as not yet run until ``lna_ctrl`` is built. Each finding below has its fix,
or the reason for none, and the test or run that covers it with its result. No limit was eased.

The results are from the design as it now stands, with ``lna_core`` drawn. "signoff run" means
``signoff run signoff/lna.toml``: every row on the whole LNA around the extracted core, at four corners
with ten mismatch samples where a row asks for them. "make review" means the design sweeps of
``signoff/sweeps/design.toml`` on the schematic at tt, and the cross corner of
``signoff/sweeps/cross.toml`` on the extracted core, recorded in ``doc/runs/review-tt.md``. "make neut-centre" means the core-only
neutralization bench on the extracted core, recorded in ``doc/runs/neut-centre.md``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - F1
     - An ``.sp`` port loads the operating point: 50 ohm to 0 V on a follower output would run it at
       about 9 mA, so every S-parameter row would describe a circuit that never exists.
     - High
     - Each port reaches the LNA through a bench-side 10 nF block (``benches/sp_ports.spice``).
     - The ``sp`` deck prints its operating point beside the figures. At tt, ``sp`` and ``ac`` both read
       6.4582 mA and 0.6871 V at RFOUT_P (``make``, extracted), well inside 1 %.
   * - F2
     - Source resistors at 290 K by instance temperature land at 290 K + TNOM in ngspice, so a true
       4.75 dB reads 4.50 dB and passes.
     - High
     - Source resistors are noiseless (``noisy=0``) and their 290 K noise is added by calculation in
       ``benches/rfmeas.ctl``.
     - ``tests/run.tcl``: a matched 6.02 dB pad reads 6.0206 dB at 16.85 C and 6.7256 dB at 85 C, as
       F = 1 + (L - 1) T / 290 K gives. Passes.
   * - F3
     - Noise after the gate was under-budgeted; at R_D = 100 ohm the NF is about 3.7 dB at tt.
     - High
     - R_D = 200 ohm, follower and sink sized for noise, NF budget restated term by term. After
       extraction R_D became 237 ohm (design notes, "NF and S11 missed at the slow corners once
       extracted").
     - ``make review`` at tt (2.44 GHz, schematic): R_D = 100, 150, 200 ohm give 12.7, 15.9, 18.1 dB of
       gain and 3.67, 3.01, 2.71 dB of NF. ``noise`` prints the five largest blocks (finding B6). Worst NF over
       corners is 3.87 dB at ss_hot (signoff run, extracted), under the 4.5 dB limit.
   * - F4
     - A drain tank of about 4 pF of MIM with a small Ld detunes with the MIM corner and costs 3 to 4 dB.
     - Medium
     - Ld = 14 nH resonates the drain's own capacitance; R_D sets a loaded Q near 0.7.
     - ``ac`` at the four corners (signoff run, extracted): gain 18.6 dB (ff_cold) to 21.9 dB (ss_cold),
       and the gain peak lies at 2.39 GHz (ff_cold) to 2.48 GHz (ss_cold), by ``peak_freq_ghz``.
   * - F5
     - Weak common-mode damping gives mu_cm near 1, worse at ff with high MIM.
     - High
     - R_CM = 90 ohm with R_D from each drain to VCM and no decoupling at VCM.
     - ``sp`` at the four corners with ten samples (signoff run, extracted): mu_cm 1.39 to 1.67.
       ``make review``: at ff, 1.98 V, -40 C with high MIM and resistors mu_cm is 1.55 (extracted); a
       common-mode kick into both drains at tt rings down to 0.02 % of its first peak within 15 ns
       (schematic).
   * - F6
     - A diode-connected replica at V_DS = V_GS lets the pair draw 25 to 60 % more than N I_rep.
     - High
     - A follower in the replica's loop holds its V_DS at 1.28 V, near the pair's.
     - ``tran`` at tt: 11.65 mW (signoff run, extracted). ``make review`` (schematic): I_pair/(N I_rep)
       is 0.895, 0.960 and 1.024 at 1.62, 1.8 and 1.98 V (tt, from a transient after a 1 us ramp), with
       N = 6.5, because the replica's V_DS stays near 1.28 V while the pair's follows the supply.
   * - F7
     - At 1.98 V and ff_cold the drains pass the nfet_01v8's 1.95 V at large inputs.
     - Medium
     - R_CM's drop holds the drains near 1.6 V at ff_cold.
     - ``tran`` (signoff run, extracted): peak V_DS 1.28 V (ss_hot) to 1.66 V (ff_cold) at -30 dBm. The
       model's characteriser keeps its tones where the peak stays at most 1.95 V: 1.49 V (ss_hot) to
       1.85 V (ff_cold) at -18 dBm (signoff run). The two-tone cross-check peaks at 1.78 V at tt and
       1.67 V at ss_cold with -20 dBm a tone (``make iip3-cross-check``). Out-of-band blockers are
       finding B7.
   * - F8
     - The s12 row barely moves with C_N, so no locked row guards the neutralization.
     - Medium
     - Design bench ``neut`` and the project's row ``neut_residual`` (within 25 % at every corner and
       sample).
     - ``make review`` at tt (schematic), C_N at 0, 0.75, 1, 1.25 and 2 times its value: residual 100.0,
       23.3, -2.2, -27.8, -104.5 %; s12 -39.0, -48.5, -59.4, -44.6, -28.8 dB. The null is at 1.0 (C_N is
       now centred on the extracted core, which the schematic's pair slightly over-neutralizes). The
       review's claim that s12 stays below -35 dB does not hold at 2 C_N, where S11 reaches +6.1 dB (a
       negative input resistance). ``neut_residual`` (signoff run, extracted): -19.9 to 19.9 %. ``make
       neut-centre`` (extracted core alone): +1.1 % at tt, +17.4 % at ff_cold, -17.5 % at ss_hot, -17.3 %
       at ss_cold, and +14.7 % and -13.9 % at tt with the kit's low and high MIM.
   * - F9
     - The gate resistance is in the NF budget but in no simulation.
     - Low
     - Gates contacted at both ends; a lumped R_g per side in ``spice/lna.spice``, now the drawn gate
       path's 2.39 ohm (finding L2).
     - ``make review`` at tt (schematic): NF 2.61 dB with R_g and 2.42 dB without.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R2.1
     - The locked rows sit in a configuration of kind models, which judges the schematic. Had the drawn
       core's configuration of kind analog been the only place that simulates the extraction, an
       extracted NF of 4.7 dB at ss_hot would pass as a schematic 4.3 dB.
     - High
     - ``lna_core`` has its ``layout`` key in ``signoff/lna.toml``, so every locked row simulates the whole
       LNA around the extracted core. A configuration of kind analog cannot hold those rows, since the
       bias, load and followers stay schematic; ``signoff/lna_core.toml`` holds the core's own row.
       The ``Cw_*`` estimates for wiring inside the core are deleted; those outside it stay.
     - signoff run: its notes name lna_match, lna_gbias, lna_load, lna_bias and lna_buf as simulated from
       their SPICE netlists and not ``lna_core``, whose extraction each run's netlist holds. The first
       run around the extracted core read NF 4.69 dB at ss_hot, above the limit, where the schematic had
       4.10 dB; the retune in the design notes brought it to 4.01 dB, and the followers of the IIP3 fix
       to 3.94 dB (these four figures are from earlier revisions); on this revision it reads 3.87 dB.
       signoff's table still words every row "met on the schematic", as it does for any run in which
       one block is simulated from its schematic; the five undrawn blocks are.

Third round
-----------

One reader, on the layout step of the plan and the first cut as built, by reading and hand calculation.
The extracted results are from signoff run unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - L1
     - The gate wiring inside the core has no capacitance budget; about 40 fF a side to substrate would
       cost 0.25 dB of NF and 3.6 dB of S11 at ss_hot.
     - High
     - At most 20 fF a side inside the core, gates reached from met1 with short poly, Lg and Ls retuned on
       the extraction.
     - ``signoff extract signoff/lna_core.toml lna_core``: 19.45 fF (GP) and 19.73 fF (GN) to substrate on
       the redrawn core (the first drawing had 29.6 fF). Lg = 7.9 nH and Ls = 1.4 nH after retuning: NF
       at most 3.87 dB (ss_hot) and S11 at most -11.3 dB (ss_cold) over every corner.
   * - L2
     - Capacitance-only extraction sees no strap resistance; li1 gate bars fed at one end would add about
       19 ohm a side that the lumped R_g of 1.3 ohm does not hold.
     - High
     - Gate straps in met1 and above, fed from both finger ends; the layout script prints the drawn gate
       and source path resistance, and R_g takes it.
     - ``make layout`` prints a gate path of 2.39 ohm a side (fingers and contacts 1.78, bars, vias,
       straps and bus 0.61) and a source path of 0.77 ohm at 27 C; R_g = 2.39 ohm and R_s = 0.77 ohm in
       ``spice/lna.spice`` (finding B3). ``noise`` with them: 2.88 dB at tt and 3.87 dB at ss_hot.
   * - L3
     - Dummies and group boundaries fail LVS: a dummy beside a source strip, a shared diffusion between A
       and B fingers, or a 25-finger group that ends on a drain makes a device that the schematic lacks.
     - High
     - Diffusion broken at every A/B and pair/replica boundary, dummies wholly on VSS, groups of 26
       fingers that end on sources (the pair has 104 fingers).
     - ``signoff run signoff/lna_core.toml``: LVS matches (19 devices, 9 ports, the groups and dummies of
       finding B2 included) and DRC is clean in Magic and in the kit's KLayout deck; SIGNOFF PASS.
   * - L4
     - The kit's KLayout LVS deck reads X-prefixed lines as subcircuit calls and compares MIMs on area and
       perimeter.
     - Medium
     - ``scripts/klayout_netlist.tcl`` writes the deck's own netlist form; each MIM is drawn as the
       schematic has it.
     - ``make lvs-klayout`` (run by ``make test``) matches on the clean layout. The deck also keeps the
       shorted dummies, which netgen drops, so the schematic lists them (design notes). Under the layout
       fault it fails, with one C_N half's top plate open (run by hand on the earlier revision's layout,
       ``doc/runs/layout-fault-klayout.md``).
   * - L5
     - The pending row ``lna_extracted`` and the entry R2.1 asked for an analog configuration running
       every bench on the whole LNA, which cannot pass.
     - Medium
     - The layout key in ``signoff/lna.toml``, as in the plan; the pending row removed and R2.1 reworded.
     - As R2.1.

Review of the built design
--------------------------

One reader, on the landed design (its netlists, its layout, its benches and scratch runs at the
corners), against the specification and the plan. Each finding is repaired; the results are from
``signoff run signoff/lna.toml`` and ``signoff run signoff/lna_core.toml`` unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - B1
     - C_N+ and C_N- were drawn 74 um apart on opposite sides of the array, outside the guard ring, not
       in the common centroid that the specification asks for, so a gradient across the core unbalances
       the two neutralizing capacitors.
     - High
     - Each C_N is split into two halves placed in a cross-coupled 2 x 2 quad beside the array, with
       mirrored cross wires; C_N re-centred on the extraction (4.41 um halves).
     - ``core_neut_residual``: -17.6 to 17.5 % over four corners and ten samples; ``neut_residual`` on
       the whole LNA: -19.9 % (ss_cold sample 8) to 19.9 % (ff_cold sample 2). Both within 25 %.
   * - B2
     - The finger groups ended at bare diffusion gaps, and the pair's 26-finger groups and the replica's
       8-finger halves saw different edges. The kit's stress model (sa, sb, sd) was off in the schematic
       and absent from the extraction; a scratch run with the drawn values read 7.35 mA instead of
       6.91 mA at tt, over the power row.
     - High
     - Dummy fingers at every group end (one per pair-group end, five per replica-half end), so pair
       and replica have the same average edge; each group is an instance of its own in the schematic,
       with the drawn sa, sb and sd.
     - Supply current at tt with the stress (schematic, the ``idd`` bench of ``make idd-stress``) 6.48 mA
       against 6.46 mA without it (extracted), 0.3 % apart; ``tran`` power on the schematic 11.69 mW
       (both from ``tclsh scripts/results.tcl --schematic``).
   * - B3
     - The drawn source path (0.75 ohm a side) was in no simulation, about 0.06 dB of NF at ss_hot, and
       R_g had no temperature coefficient.
     - Medium
     - R_s of 0.77 ohm a side beside R_g (2.39 ohm) in ``spice/lna.spice``, both with the temperature
       coefficients of the layers they are drawn in; ``make layout`` prints them.
     - A scratch copy with R_s shorted read 0.06 dB less NF at tt and 0.07 dB at ss_hot (on the earlier
       revision). Worst NF 3.87 dB at ss_hot.
   * - B4
     - The power margin was 4.4 % (12.45 mW), which effects no simulation sees can spend.
     - High
     - The replica feed MP5 and the follower sinks trimmed (pair 2.03 mA, followers 0.96 mA a side);
       the project's row ``idd_spread`` on thirty samples.
     - ``tran`` power 11.65 mW at tt (11.69 mW with the stress); ``idd_spread`` mean plus three sigma
       6.89 mA against 7.22 mA. Every binding row still met; on the earlier revision the NF stretch row
       was lost (3.06 dB at tt against 3.0 dB) and the IIP3 stretch row held at -7.99 dBm (ss_cold); on
       this revision both are met, 2.88 dB and -7.54 dBm (finding N2).
   * - B5
     - The replica's feedback loop had its stability in a scratch note only, which claimed 76 degrees;
       a loop-break run on the extracted LNA read 57 to 58 degrees.
     - High
     - Bench ``loop``: Middlebrook's double injection at a zero-valued probe between the replica
       follower and VREP; the project's row ``replica_loop_pm``, at least 45 degrees at every corner.
       The note corrected.
     - 60.6 to 63.1 degrees, unity gain at 69 to 137 MHz. ``tests/run.tcl`` checks the measurement on a
       two-pole loop with a known margin, in both impedance orders, and a swapped sign fails.
   * - B6
     - The noise report ranked each extracted finger alone, so the pair (a third of F - 1) never
       appeared among the five largest contributors, and a design note reasoned from that list.
     - Medium
     - ``benches/rfmeas.tcl`` sums contributors by block before ranking and prints every block's share;
       the note corrected.
     - ``noise`` at tt: the pair adds 0.32 to F, then Lg 0.25, R_D 0.11, the followers 0.09 and the sinks
       0.06 (at 2.48 GHz, finding N3). ``tests/run.tcl`` checks a device split in fingers and the
       schematic's groups.
   * - B7
     - The start-up pull-up held 1.98 V from gate to source at ff_cold, and an out-of-band blocker takes
       the pair's V_DS past the 1.95 V rating.
     - Medium
     - The pull-up's gate on NBIAS, with a second PMOS (MSC, gate on NG) between it and the start-up
       node; design bench ``blocker``; the datasheet gives absolute maximum ratings.
     - At ff_cold the pull-up sees 1.14 V gate-source and MSC 1.65 V drain-source (design bench
       ``blocker``); the start-up rows hold at every corner (1.25 us at ss_hot) and the start-up fault is
       still caught. ``make blocker``: the pair stays within 1.95 V up to -15.0 dBm at 1.9 GHz (1.949 V)
       on the retuned input.
   * - B8
     - The function transient stepped at 10 ps over 2.5 us for one gain figure, 13.5 of CI's 17 minutes.
     - Medium
     - A coarse step through the ramp and start-up and 10 ps from 50 ns before the tone
       (``benches/twopart.ctl``); the characteriser's tones settle at a coarse step too.
     - ``tran`` at tt: 11,107 time points and 34 s of analysis, run alone. At one fixed 10 ps step an
       earlier revision took about 256,000 points and 786 s for the same gain and power. Step counts
       and times of every transient are in ``doc/measurements.md``.

Review of the repairs
---------------------

One reader, on the repaired design and its records, against the specification and the plan, with
scratch runs of the whole LNA around the extracted core. The results are from ``signoff run
signoff/lna.toml`` on this revision unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - N1
     - The power cut took the noise margin: NF read 4.18 dB at ss_hot, 0.32 dB under the limit, with the
       step cell and the blocks still to be drawn each to spend some of it.
     - High
     - C_ex from 10 x 10 to 8 x 8 um, so that the stage gain rises and the pair, R_D, the followers and
       the sinks count less in F; Lg 7.9 nH and Ls 1.4 nH retuned on the extraction; C_N halves 4.41 um.
     - NF at most 3.87 dB (ss_hot), 2.88 dB at tt; S11 at most -11.28 dB (ss_cold). Design notes, "NF
       without headroom under the stretch row" and "IIP3 stretch after the retune".
   * - N2
     - Both stretch rows were at their edge: NF 3.06 dB at tt against 3.0 dB (missed) and IIP3 -7.99 dBm
       at ss_cold against -8 dBm (held by 0.015 dB). The retune for N1 alone takes IIP3 at ss_cold to
       -9.09 dBm.
     - Medium
     - The followers' sinks take 36 % of their bias from a V_GS/R branch (H4 below), and Ls = 1.4 nH
       lowers the slow corners' gain.
     - Stretch rows: NF 2.88 dB at tt, IIP3 (model) -7.54 dBm at ss_cold, -7.10 at ss_hot, -3.55 at tt and
       -1.33 at ff_cold; both met.
   * - N3
     - The noise bench ranked the blocks at 2.44 GHz while the row reads its worst at 2.48 GHz, where
       the gate inductor's and the pair's shares differ.
     - Low
     - ``benches/rfmeas.tcl`` ranks at the point of the band's worst noise figure (largest input-referred
       noise), and names that frequency.
     - ``noise`` at tt ranks at 2.48 GHz. ``tests/noise_blocks.group.tcl`` checks tables whose worst point
       is the upper and the lower band edge, where the centre would rank otherwise, a named frequency,
       and NaN, zero and garbled inputs, which fail.
   * - N4
     - Documents overclaimed: blocker ratings hold at ff_cold only; a supply dip with EN high leaves the
       LNA off for tens of us; the -55 dBm two-tone IIP3 is unsettled.
     - Medium
     - Datasheet and README corrected.
     - Later scratch runs, none kept.

Fourth round: the modes, the control logic and the balun
--------------------------------------------------------

One reader, on the plan's power-down, gain step, control logic, balun and CPU budget, with the built
design's netlists, by reading and hand calculation. The modes are built in ``lna_bias`` (EN),
``lna_step`` and ``lna_step_in`` (STEP); the control logic, the model's modes and the balun are not.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - M1
     - The step switch, off, still loads the drains: a pfet sized for R_on alone (about 600 um) moves
       the tank to 1.96 GHz and costs 1.4 dB of high-gain gain after Ld is retuned.
     - High
     - The drain switch is an 84 um pfet between two 48 ohm res_high_po halves across the drains, sized
       from R_on x C_off; Ld retuned to 11.4 nH with both step cells in place and off. The input cell's
       40 um nfet sits behind 66 ohm a side across the pins.
     - ``ac`` and ``noise`` with STEP low at four corners against the figures before the step cells:
       gain -0.11 to -0.19 dB, NF +0.01 to +0.03 dB (budgets 0.3 and 0.1 dB). Design notes, "The gain
       step's switch: form, size and Ld" and "Part of the step ahead of the pair".
   * - M2
     - (a) The pair's own IIP3 caps the low-gain IIP3. (b) The neutralization residual moves the input
       admittance when the drain gain changes, so a corner at -10 dB of S11 in high gain can read -6 dB
       in low gain, and the budget left out the mismatch samples.
     - High
     - (a) The pair's two-tone IIP3 measured in both modes; part of the step (0.6 to 2.4 dB over the corners) taken ahead of
       the pair by ``lna_step_in`` across the pins. (b) The low-gain ``sp`` at every corner and ten
       samples.
     - (a) ``make iip3-cross-check`` with ``IIP3_STEP=0`` and ``1``, at -55 dBm a tone: low gain
       -1.59 dBm at tt and -6.00 dBm at ss_cold against -2.31 and -7.17 dBm in high gain, so +0.72 and
       +1.17 dB, short of the +3 dB target (pending, ``pair_linearity``); from -45 dBm up the low-gain
       figure stands 6.8 dB or more above. The low-level figure is set by the drain switch's IM3
       product, which grows 2 dB per dB from a term in v|v| that the kit's model gives a MOSFET at
       V_DS = 0. The model's low-gain IIP3 row is not yet run: the model's modes come with the logic.
       (b) Rows ``s11_low``, ``mu_low`` and ``mu_cm_low`` in signoff run: S11 at most -10.48 dB
       (ss_cold), mu at least 1.371, mu_cm at least 1.395.
   * - M3
     - Power-down leaves three current paths: the replica's follower driving DREP's charge into a VREP
       pull-down, the start-up pull-up, and an RFOUT pull-down against followers at full V_GS.
     - High
     - EN low pulls DREP, VREP, NBIAS and NG to VSS and PG to VDD; a PMOS (MSE) cuts the start-up
       pull-up and an NMOS (MSU) holds SU low, both on EN's complement from an inverter in
       ``lna_bias``; RFOUT is left at the followers' high level.
     - Rows ``off_current`` (tt) and the stretch rows at every corner and at ff, 1.98 V, 85 C: at most
       about 2 nA at tt and 67 nA at ff, 85 C, from the ``off`` transient once DREP has settled. Rows
       ``en_restart`` and ``en_sink_restart``: the reference and both sink shares restart from EN at
       every corner, and the dead start-up fault is caught by ``en_restart`` as by ``startup_current``.
   * - M4
     - ``ready`` lies in five sequences of the control logic (a gain preset before ``rx_en``, requests
       together, counts sized for the wrong clock, a stopped clock, a supply ramp with reset high).
     - High
     - Level-based logic with counts sized for 50 MHz, as in the plan.
     - Not yet run: ``lna_ctrl`` and its benches are not built.
   * - M5
     - The CPU budget holds neither a turn-on bench with a tone throughout nor the logic at transistor
       level with the tone on throughout.
     - Medium
     - ``turnon`` reads the bias on a coarse step with eleven short tone bursts at a fine step;
       ``gainchange`` runs one edge a run; the restart rows read the short ``startup`` bench. The
       function transient with the logic comes with ``lna_ctrl``.
     - ``turnon``: 0.42 to 0.74 us against 2 us, about 80 to 125 s a run; ``gainchange``: about 90 to
       130 s a run. Step counts and the clean clone's CI time in ``doc/measurements.md``. The logic's
       part is not yet run.

Fifth round: the noise and linearity headroom
---------------------------------------------

One reader, on the headroom change against the plan, the built design's netlists and records, and the
modes that follow, by reading and hand calculation. The modes' runs for H1 and H3 were made once the
modes were built.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - H1
     - A drain step changes the gate's Miller capacitance by the neutralization residual times the drain
       gain, with a sign that flips between ss and ff. With a smaller gate capacitance the low-gain S11
       at ff_cold reads about -7 dB by hand against the -10 dB budget.
     - High
     - The retuned point was chosen with a low-gain check before C_ex was redrawn: an ideal shunt from
       each drain to VCM, ``sp`` at ss_cold and ff_cold with ten samples; the modes take at the drains
       no more of the step than keeps the low-gain S11.
     - ``signoff sim signoff/sweeps/gain_step.toml gain_step --corner ss_cold,ff_cold --samples 10 --at
       rshunt=2,10,25,67,150``: with 67 ohm a side (a 10.6 to 14.4 dB step) the low-gain S11 is at most
       -11.8 dB (ff_cold), and it stays at -10 dB or better for steps up to 24.6 dB at ff_cold (design
       notes, "Low-gain S11 and the drain step"), so the whole step can be taken at the drains. With the
       step cells built (about 10.7 to 11.3 dB at the drains, the rest across the pins), the low-gain
       ``sp`` in signoff run at every corner and ten samples reads S11 at most -10.48 dB (ss_cold).
   * - H2
     - A new self-biased sink bias that stays dead after the ramp fails no row, since the supply still
       reads above the start-up row's 1 mA.
     - High
     - The ``startup`` bench prints the sinks' current and the project's row ``sink_startup`` holds it at
       0.65 mA or more at both ramps and every corner; a planted fault on the branch's start-up path.
     - ``sink_startup``: 0.805 mA (ss_cold) to 1.107 mA (ff_cold). The fault
       ``tests/faults/sink_feed_gate.patch`` (MP7's gate on the branch's own mirror line, so that the
       branch feeds itself and has a state at zero current) is caught by ``sink_startup`` at ss_cold.
       The branch's loop has its own bench, ``sinkloop``, and row ``sink_loop_pm``: 88.6 to 89.2 degrees.
   * - H3
     - The planned power-down reaches only today's lines; a new bias branch keeps drawing with EN low.
     - High
     - Every new gate line and start-up path is listed with the rail that EN low must pull it to (design
       notes, "Follower linearity fell with the resistor corner": PV to VDD, VF and VR to VSS, MP7 off
       with PG at VDD).
     - ``off`` transient in signoff run: the LNA draws at most about 2 nA at tt with EN low, and the
       stretch rows print every corner and ff, 1.98 V, 85 C (67 nA); the sink branch's lines PV, VF and
       VR are switched by MPV, MVFD and MVRD, and MP7 is off with PG at VDD.
   * - H4
     - The resistor and MIM corner, not the temperature, sets the IIP3 spread; a constant-gm sink
       current falls as 1/R^2 and gains nothing at the high-resistor corners, and at ss_hot the follower
       is short of headroom, not current.
     - High
     - A V_GS/R branch in ``lna_bias`` (MV, MVF, RV, mirror MP8 and MP9) gives 36 % of the NBIAS diode's
       current, which falls only as 1/R and rises in the cold; the reference's share through MP6 is cut
       to keep the tt power. The sinks' current at ss_hot falls by 2 %, never rises.
     - ``model``: -7.54 dBm at ss_cold, -7.10 at ss_hot; ``signoff sim signoff/sweeps/crossed.toml model
       --corner ff_cold_rc_high``: -7.73 dBm, against -7.85 dBm before the retune. Sinks 0.805 mA at
       ss_cold against 0.683 mA before. ``make crossed-corners``: 104 of 104 values met at eight crossed corners, the model's IIP3 at least
       -7.73 dBm (ff_cold_rc_high), ``doc/runs/crossed-corners.md``.


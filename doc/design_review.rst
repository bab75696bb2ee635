Design review
=============

The design review of the plan was held before any circuit existed. Its readers had no part in the plan
and worked only from the requirements and the plan, by hand, and reported only faults that they could show
with a concrete failing case. A second round read the plan and the specification again, also without
simulation, and a third read the layout step and the first cut as built. Each finding below has its fix,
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
       6.3991 mA and 0.5604 V at RFOUT_P (``make``, extracted), well inside 1 %.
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
     - ``make review`` at tt (2.44 GHz, schematic): R_D = 100, 150, 200 ohm give 12.5, 15.7, 18.0 dB of
       gain and 3.81, 3.12, 2.82 dB of NF. ``noise`` prints the five largest contributors. Worst NF over
       corners is 3.94 dB at ss_hot (signoff run, extracted), under the 4.5 dB limit.
   * - F4
     - A drain tank of about 4 pF of MIM with a small Ld detunes with the MIM corner and costs 3 to 4 dB.
     - Medium
     - Ld = 14 nH resonates the drain's own capacitance; R_D sets a loaded Q near 0.7.
     - ``ac`` at the four corners (signoff run, extracted): gain 18.5 dB (ff_cold) to 21.5 dB (ss_hot),
       and the gain peak lies at 2.41 to 2.46 GHz at every corner (``peak_freq_ghz``).
   * - F5
     - Weak common-mode damping gives mu_cm near 1, worse at ff with high MIM.
     - High
     - R_CM = 90 ohm with R_D from each drain to VCM and no decoupling at VCM.
     - ``sp`` at the four corners with ten samples (signoff run, extracted): mu_cm 1.40 to 1.65.
       ``make review``: at ff, 1.98 V, -40 C with high MIM and resistors mu_cm is 1.53 (extracted); a
       common-mode kick into both drains at tt rings down to 0.02 % of its first peak within 15 ns
       (schematic).
   * - F6
     - A diode-connected replica at V_DS = V_GS lets the pair draw 25 to 60 % more than N I_rep.
     - High
     - A follower in the replica's loop holds its V_DS at 1.28 V, near the pair's.
     - ``tran`` at tt: 12.45 mW (signoff run, extracted). ``make review`` (schematic): I_pair/(N I_rep)
       is 0.896, 0.963 and 1.028 at 1.62, 1.8 and 1.98 V (tt, from a transient after a 1 us ramp), with
       N = 6.5, because the replica's V_DS stays near 1.28 V while the pair's follows the supply.
   * - F7
     - At 1.98 V and ff_cold the drains pass the nfet_01v8's 1.95 V at large inputs.
     - Medium
     - R_CM's drop holds the drains near 1.6 V at ff_cold.
     - ``tran`` (signoff run, extracted): peak V_DS 1.25 V (ss_hot) to 1.63 V (ff_cold) at -30 dBm. The
       model's characteriser keeps its tones where the peak stays at most 1.95 V: 1.46 V (ss_hot) to
       1.83 V (ff_cold) at -18 dBm (signoff run). The two-tone cross-check peaks at 1.75 V at tt and
       1.66 V at ss_cold with -20 dBm a tone (``make iip3-cross-check``).
   * - F8
     - The s12 row barely moves with C_N, so no locked row guards the neutralization.
     - Medium
     - Design bench ``neut`` and the project's row ``neut_residual`` (within 25 % at every corner and
       sample).
     - ``make review`` at tt (schematic), C_N at 0, 0.75, 1, 1.25 and 2 times its value: residual 100.0,
       23.2, -2.4, -27.9, -104.7 %; s12 -39.9, -49.3, -57.2, -45.4, -29.2 dB. The null is at 1.0 (C_N is
       now centred on the extracted core, which the schematic's pair slightly over-neutralizes). The
       review's claim that s12 stays below -35 dB does not hold at 2 C_N, where S11 reaches +5.4 dB (a
       negative input resistance). ``neut_residual`` (signoff run, extracted): -19.2 to 19.6 %. ``make
       neut-centre`` (extracted core alone): +0.7 % at tt, +16.3 % at ff_cold, -16.9 % at ss_hot, and
       +13.5 % and -13.4 % at tt with the kit's low and high MIM.
   * - F9
     - The gate resistance is in the NF budget but in no simulation.
     - Low
     - Gates contacted at both ends; a lumped R_g per side in ``spice/lna.spice``, now the drawn gate
       path's 2.34 ohm (finding L2).
     - ``make review`` at tt (schematic): NF 2.72 dB with R_g and 2.52 dB without.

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
       4.10 dB; the retune in the design notes brings it to 4.01 dB, and the followers of the IIP3 fix
       to 3.94 dB. signoff's table still words every
       row "met on the schematic", as it does for any run in which one block is simulated from its
       schematic; the five undrawn blocks are.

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
     - ``signoff extract signoff/lna_core.toml lna_core``: 19.8 fF from each gate to substrate (the first
       drawing had 29.6 fF), 17.5 fF to its source and 5.6 fF between the gates. Lg = 7.2 nH and
       Ls = 1.4 nH after retuning: NF at most 3.94 dB (ss_hot) and S11 at most -12.6 dB (ss_hot) over
       every corner.
   * - L2
     - Capacitance-only extraction sees no strap resistance; li1 gate bars fed at one end would add about
       19 ohm a side that the lumped R_g of 1.3 ohm does not hold.
     - High
     - Gate straps in met1 and above, fed from both finger ends; the layout script prints the drawn gate
       and source path resistance, and R_g takes it.
     - ``make layout`` prints a gate path of 2.34 ohm a side (fingers and contacts 1.79, straps, vias and
       bus 0.55) and a source path of 0.75 ohm; R_g = 2.34 ohm in ``spice/lna.spice``. ``noise`` with it:
       2.90 dB at tt and 3.94 dB at ss_hot.
   * - L3
     - Dummies and group boundaries fail LVS: a dummy beside a source strip, a shared diffusion between A
       and B fingers, or a 25-finger group that ends on a drain makes a device that the schematic lacks.
     - High
     - Diffusion broken at every A/B and pair/replica boundary, dummies wholly on VSS, groups of 26
       fingers that end on sources (the pair has 104 fingers).
     - ``signoff run signoff/lna_core.toml``: LVS matches (7 devices, 9 ports) and DRC is clean in Magic
       and in the kit's KLayout deck; SIGNOFF PASS.
   * - L4
     - The kit's KLayout LVS deck reads X-prefixed lines as subcircuit calls and compares MIMs on area and
       perimeter.
     - Medium
     - ``scripts/klayout_netlist.tcl`` writes the deck's own netlist form; each MIM is drawn as the
       schematic has it.
     - ``make lvs-klayout`` (run by ``make test``) matches on the clean layout. The deck also keeps the
       shorted dummies, which netgen drops, so the schematic lists them (design notes). Under the layout
       fault it fails, with both C_N top plates open (run by hand, ``doc/runs/layout-fault-klayout.md``).
   * - L5
     - The pending row ``lna_extracted`` and the entry R2.1 asked for an analog configuration running
       every bench on the whole LNA, which cannot pass.
     - Medium
     - The layout key in ``signoff/lna.toml``, as in the plan; the pending row removed and R2.1 reworded.
     - As R2.1.

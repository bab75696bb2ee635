Design review
=============

The design review of the plan was held before any circuit existed. Its readers had no part in the plan
and worked only from the requirements and the plan, by hand, and reported only faults that they could show
with a concrete failing case. A second round read the plan and the specification again, also without
simulation. Each finding below has its
fix, or the reason for none, and the test or run that covers it with its result. No limit was eased.

Figures are from the schematic (no layout is drawn yet). "make review" means the design sweeps in
``sweeps/``, recorded in ``doc/runs/review-tt.md``; "signoff run" means ``signoff run signoff/lna.toml``
(four corners, ten mismatch samples where a row asks for them).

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
       6.0445 mA and 0.5620 V at RFOUT_P (``make``), well inside 1 %.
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
     - R_D = 200 ohm, follower and sink sized for noise, NF budget restated term by term.
     - ``make review`` at tt (2.44 GHz): R_D = 100, 150, 200 ohm give 13.5, 16.9, 19.2 dB of gain and 3.85,
       3.18, 2.89 dB of NF. ``noise`` prints the five largest contributors: the pair (0.17 of F each
       side), the gate inductors' loss (0.14 each), R_D (0.05 each). Worst NF over corners is 4.01 dB at
       ss_hot (signoff run), under the 4.5 dB limit before extraction.
   * - F4
     - A drain tank of about 4 pF of MIM with a small Ld detunes with the MIM corner and costs 3 to 4 dB.
     - Medium
     - Ld = 14 nH resonates the drain's own capacitance; R_D sets a loaded Q near 0.7.
     - ``ac`` at the four corners (signoff run): gain 18.5 to 19.9 dB, and the gain peak lies at 2.3 to
       2.4 GHz at every corner (``peak_freq_ghz``).
   * - F5
     - Weak common-mode damping gives mu_cm near 1, worse at ff with high MIM.
     - High
     - R_CM = 90 ohm with R_D from each drain to VCM and no decoupling at VCM.
     - ``sp`` at the four corners with ten samples (signoff run): mu_cm 1.33 to 1.53. ``make review``: at
       ff, 1.98 V, -40 C with high MIM and resistors mu_cm is 1.39; a common-mode kick into both drains
       at tt rings down to 0.02 % of its first peak within 15 ns.
   * - F6
     - A diode-connected replica at V_DS = V_GS lets the pair draw 25 to 60 % more than N I_rep.
     - High
     - A follower in the replica's loop holds its V_DS at 1.28 V, near the pair's.
     - ``tran`` at tt: 10.91 mW. ``make review``: I_pair/(N I_rep) is 0.910, 0.975 and 1.040 at 1.62,
       1.8 and 1.98 V (tt, from a transient after a 1 us ramp), because the replica's V_DS stays at
       1.28 V while the pair's follows the supply.
   * - F7
     - At 1.98 V and ff_cold the drains pass the nfet_01v8's 1.95 V at large inputs.
     - Medium
     - R_CM's drop holds the drains near 1.6 V at ff_cold.
     - ``tran`` (signoff run): peak V_DS 1.25 V (ss_hot) to 1.65 V (ff_cold) at -30 dBm. The
       characteriser's peak V_DS is not run, since the characteriser is not built.
   * - F8
     - The s12 row barely moves with C_N, so no locked row guards the neutralization.
     - Medium
     - Design bench ``neut`` and the project's row ``neut_residual`` (within 25 % at every corner and
       sample).
     - ``make review`` at tt, C_N at 0, 0.75, 1, 1.25 and 2 times its value: residual 98.7, 26.4, 2.3,
       -21.8, -94.1 %; s12 -41.2, -49.5, -58.4, -48.4, -30.5 dB. The null is at 1.0. The review's claim
       that s12 stays below -35 dB does not hold at 2 C_N, where S11 reaches +2.7 dB (a negative input
       resistance). ``neut_residual`` (signoff run): -18.1 to 19.7 %.
   * - F9
     - The gate resistance is in the NF budget but in no simulation.
     - Low
     - Gates contacted at both ends; a lumped R_g = 1.3 ohm per side in ``spice/lna.spice``.
     - ``make review`` at tt: NF 2.96 dB with R_g and 2.85 dB without.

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
     - The locked rows sit in a configuration of kind models, which judges the schematic. The plan gives
       the drawn core's configuration of kind analog no benches, and deletes the wire-load estimates once
       the layout exists, so an extracted NF of 4.7 dB at ss_hot could pass as a schematic 4.3 dB.
     - High
     - The configuration of kind analog will run ``ac``, ``noise``, ``sp`` (ten samples) and the model
       bench on the whole LNA around the extracted core, at the four corners with the locked limits. The
       ``Cw_*`` estimates stay in ``spice/lna.spice`` while the core is schematic.
     - Not built yet: the core is not drawn. The rule stands in ``signoff/pending`` (``lna_extracted``).

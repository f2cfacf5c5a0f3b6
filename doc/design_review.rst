..
   ------------------------------------------------------------------------------------------
   design_review.rst
   Review findings, their fixes and the runs that cover them
   ------------------------------------------------------------------------------------------

Design review table
===================

1. Findings
-----------

The table below holds every finding of the design review (DR1 to DR29), the two cases of the second
review, each drawn block's findings, and faults found later in the circuit. Severity is high where the finding breaks a row of the
specification, medium where it breaks an own row or a margin, and low where it affects a figure that
no row judges. Figures name their run: "CI" is the sign-off run that the README's table of results
names (drawn blocks extracted), and other runs give their command. A row that is not met stands in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 7 22 7 28 36

   * - Id
     - Case
     - Severity
     - Fix
     - Covered by, latest figure
   * - DR1
     - Stage 1's output pole left inside the loop
     - High
     - Cc1 spans stage 2 from A, so A carries the dominant pole and the cascade zero
     - ``loop`` (row phase_margin) at every corner, CI
   * - DR2
     - The ladder's DC current through the reference feeds
     - High
     - The ladder has its own pins VRLP and VRLN
     - ``residue`` feed currents (rows feed_refp, feed_vcm, feed_refn, feed_vsum), CI
   * - DR3
     - Finite-gain error counted from VCM, not from VSUM
     - Medium
     - Vd(OUT) held over the whole swing from VSUM
     - ``opamp_ol`` (row vd_span), CI
   * - DR4
     - Settling budgeted as a single pole
     - High
     - Residue and doublet benches at every corner
     - ``residue`` (rows residue_error, residue_typ), CI
   * - DR5
     - The doublet's spacing unbounded
     - Medium
     - Stage-2 loads cascoded, gm1 doubled, Cc1 and Cc2 set against A3 over corners and swing
     - ``doublet`` (row doublet_tail), CI; since DR26, Cc1 = A3 Ceq with A3 near 8
   * - DR6
     - Noise sized on the wrong capacitor
     - Medium
     - Cc2 and gm1 sized for Ceq = gm1/(2 pi fu)
     - ``model`` (row input_noise, an estimate from kT/C and the op-amp's .noise), CI
   * - DR7
     - CMOS switches near threshold at 1.08 V, -40 C
     - High
     - Long-channel NMOS, per-switch Ron budgets
     - ``switch_ron`` (rows ron_vin to ron_refn), CI
   * - DR8
     - The loop bench measured another loop
     - High
     - Loop bench with capdac, bias and load as in P2, three output levels
     - ``loop``, CI
   * - DR9
     - No room for the model-match row
     - Medium
     - Offset, Vd(OUT) curve, tau, slow share, Cs/Cf and thresholds measured in block runs
     - ``model`` (row model_match) at tt and ss_cold, CI
   * - DR10
     - Thresholds on the grid, untested first cycle, loose tolerance
     - Medium
     - 24 mV grid clear of thresholds, dummy cycle, RELTOL 1e-5; points at the measured thresholds
     - ``threshold_edge`` (rows threshold_edge_residue, threshold_edge_valid), CI; the valid row
       met since DR24
   * - DR11
     - Residue misses at fast and hot corners and their crossings
     - High
     - DAC legs closed on the comparators' completion, so Cs's bottom plate no longer floats while
       SUM is driven below ground; equal stage-2 loads; a separate output-stage bias line without
       series resistors (since DR21 held by a MIM capacitor); top-plate dummy sized from the
       switch's charge (2.85 um), the stage's offset printed by ``residue``
     - ``residue`` at every corner, CI; crossings in the design notes
   * - DR12
     - No operating point at ff, 1.08 V, -40 C
     - High
     - Output latches cleared while the comparators track; stage benches start from power-up
       instead of a DC operating point, with the references ramped with the supply; a power-up
       that stops in ngspice runs once more at a 5 ns step cap, counted as power_up_retries
     - Every stage bench at every corner, CI; ``signoff sim ... --corner ff_cold --at vdd=1.08``
   * - DR13
     - Start-up set by the keeper's 4 nA integrator
     - Medium
     - Ce returns to a replica diode of the keeper's sink, so E starts near its level
     - ``startup`` (row startup_time), CI
   * - DR14
     - A deck prints figures when its analysis fails
     - High
     - Each deck checks its run and its measures and prints no figure otherwise
     - ``tests/test_deck_failure.py``
   * - DR15
     - DAC legs closed after a fixed delay
     - Medium
     - Legs close on both comparators' completion, with a fallback delay to the VCM leg
     - ``phasegen_t`` (row dac_connection), CI: 1.66 to 3.59 ns against 4 ns
   * - DR16
     - No wire loads on the schematic
     - Medium
     - Estimated wire loads on every undrawn block; the drawn core runs extracted
     - Every bench, CI
   * - DR17
     - Reference current outside the supply figure
     - Low
     - None needed for the rows
     - The datasheet's reference-pin table (section 5): ``supply`` (irlp_ua, irln_ua) at tt,
       ``residue`` feed currents at every corner, CI
   * - DR18
     - The keeper's start-up and bandwidth are tied
     - Medium
     - Preset of E (DR13) instead of a faster keeper; no boost on N - B
     - ``startup``, CI
   * - DR19
     - Little room for more capacitance on node A
     - High
     - Cc1's top plate on A, net A short, Cc1 over bare substrate beside the rows; since DR26,
       stage-2 branches as copies (gm21 = gm22), cascodes 32/0.5 um, Cc2 back to 1.84 pF
     - ``p1_loop`` (row reset_phase_margin) extracted, CI
   * - DR20
     - The doublet_tail bench cannot see the doublet
     - Medium
     - The figure comes from a fitted loop gain at three output levels; leakage printed apart
     - ``doublet`` (row doublet_tail), ``settle`` (row leak_phase), CI; ``tests/test_vfit.py``
   * - DR21
     - Bias-line modes (0.64 and 1.84 MHz) in the doublet figure at tt
     - Medium
     - Found by holding one line at a time with an ideal capacitor (outside CI, design notes);
       no capacitor on VBP, VBPC and VBNC, VBP's diode at 20 uA, a 2.2 pF MIM capacitor on VBO;
       the keeper's nodes kept clear of OUT in the layout
     - ``doublet`` (row doublet_tail), every slow term printed with its frequency, CI
   * - DR22
     - The doublet bench scaled every output level by a 0.59 V step
     - Medium
     - Each level scaled by its own step from VSUM; five levels from 0.24 to 0.84 V
     - ``doublet``, CI; ``tests/test_doublet.py`` (a known doublet in both orders)
   * - DR23
     - Threshold-edge points with an overdrive anywhere from 11 to 89 uV
     - Medium
     - Both thresholds bisected to 4.9 uV in the run and input history of the points, which
       then sit 50 uV either side; the overdrive is printed
     - ``threshold_edge`` (rows threshold_edge_valid, threshold_edge_residue), CI
   * - DR24
     - The strobe waited for the P1E lead chain
     - Medium
     - STROBE is one inverter after P1E, and STROBE also opens the comparators' PMOS track
       switches, so both open before either tail conducts
     - ``cmp_t``, ``threshold_edge`` and ``phasegen_t`` at every corner, CI
   * - DR25
     - The comparator block's validity row counted from an ideal strobe
     - Low
     - cmp_t takes strobe and track from the phase generator driven by CLK, counts validity
       4 ns after CLK falls and prints the CLK-to-STROBE delay
     - ``cmp_t`` (row cmp_valid), CI
   * - DR26
     - About 95 pF of compensation and bias capacitance around 3 pF of signal
     - Medium
     - Output devices at minimum length (A3 near 8), Ceq 1.84 pF, Cc1 19.1 pF, 2.2 pF on VBO
       alone: 26.9 pF of MIM in the op-amp and bias blocks; core drawn in 26,863 um2
     - Goal ota.area_um2 in ``signoff/ota.toml``; every op-amp row, CI
   * - DR27
     - ``make typ``, ``corners`` and ``mc`` stopped at once in a fresh clone
     - Medium
     - The core's GDS is a file target that every simulation target builds first
     - ``tests/test_make_targets.py`` (``make -n`` in a clean copy)
   * - DR28
     - Thin margins: model match, reset phase margin, noise, doublet tail
     - Medium
     - model_match 0.056 mV at tt; the noise (148.5 uV, 1 %), the reset phase margin (51.6 deg
       at ss_bcs, 85 C, 3 %) and the doublet tail (0.041 mV at ss_hot, 18 %) stay under 20 %,
       with their attempts in the design notes
     - ``model`` (rows model_match, input_noise), ``p1_loop``, ``doublet``, CI
   * - DR29
     - Checks written down as done that were not, tests that could not fail
     - Medium
     - LU.b and wide-metal spacing stated as covered by the sign-off's DRC run of the kit's deck,
       with no script of the project's own; known-answer tests for the doublet and model
       measurements; logic vector test against hand-typed answers; stale text removed
     - pytest (``test_doublet``, ``test_model``, ``test_logic_vectors``, ``test_results_table``,
       ``test_ci_entry``)
   * - Case 1
     - Cc1 across stage 2's own path gives no cascade zero
     - High
     - Stage 2 split into a compensation branch and a gain branch
     - ``tests/test_review_case1.py``; ``loop`` and ``doublet``, CI
   * - Case 2
     - Comparators deciding on a released VIN
     - High
     - Comparators track VIN on capacitors during P1E and decide on the held values
     - ``case2_release`` (row decision_on_held_vin), CI
   * - Ladder layout
     - Drawn ladder: EXTBlock between neighbouring units 0.12 um wide (EXTB.b, nine errors), and
       Magic drew no TopMetal2 obstruction in the LEF (a locked layer of the kit)
     - Medium
     - ``layout/extblock.py`` fills EXTBlock gaps under 0.31 um; the LEF writer unlocks the
       obstruction layer and obstructs TopMetal2 over every MIM capacitor
     - ``signoff run signoff/ladder.toml`` (drc, lef, row tap_error), CI
   * - Sampling phase
     - Noise read on BS alone (xdac.sum is no node); reset margin at VIN = 0.54 V only
     - High
     - Decks check their nodes, worst of three VIN; VBO on MIM; Rf 3.2 um
     - ``model``, ``p1_loop`` at corner ss_bcs, CI; ``tests/test_deck_failure.py``

2. Notes
--------

Case 2 was not reproduced with the comparators as built: a copy tracking the live VIN decided
right too, because the comparators decide in 0.3 to 2 ns. The fault needs a comparator near the
plan's 3 ns budget, which no bench emulates. The bench's own fault (VIN held 10 ns into P2) is
fixed regardless.

DR12 had two causes. The comparators' output latches held their state through P1, so the stage
had three DC solutions. And with the reset switch's gate driven by the phase generator, ngspice's
Newton, gmin and source stepping fail on the whole stage at several corners, where the same
netlist with that gate tied to VDD converges at once. The latches are now cleared while the
inputs track, and the stage benches start from 0 V with supply and bias ramped, holding P1 for
150 us before the measured cycles.

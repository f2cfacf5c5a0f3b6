# bugle-mdac

bugle-mdac is a single-ended 1.5-bit residue stage (multiplying DAC) for a 10-bit, 10 MS/s
pipeline ADC in the column-group readout of an image sensor, on IHP SG13G2. It samples VIN
(0.54 V +- 0.3 V) on Cs = Cf = 1.5 pF, decides D = -1, 0, +1 with two StrongARM comparators at
VCM +- 75 mV, and amplifies the residue VRES - VCM = 2 (VIN - VCM) - D VREF with a flip-around
array and a three-stage op-amp with cascade-zero compensation, so that it holds 10-bit residue
accuracy with the core supply down to 1.08 V. This is the first cut of the whole stage on
transistors (hand-written SPICE of sg13_lv devices, cap_cmim and rppd); the op-amp core's
layout, the Python model, the pipeline's digital error correction and the datasheet come later.

## Block diagram

    CLK --50R--> [phasegen] --P1,P1B,P1E,P1EB,P2,P2B,STROBE------------------+
                                                                             |
    VIN --50R--+---------------------> [cmp_n, cmp_p] --DH,DL--> decoder ----+
               |             (track VIN in P1E, hold)  ^ VTH_HI, VTH_LO      |
               |              VRLP, VRLN --> [ladder] (own 50R feeds)        |
               +--> [capdac: Cs, Cf, bottom-plate switches, 3-level DAC] <---+
                         SUM |  ^ OUT                       ^ VREFP VCM VREFN (50R each)
                             v  |
    VSUM --50R---------> [ota: 3 stages, cascade zero] ---OUT----> VRES --> next-stage load
    IBIAS (10 uA) --> [bias] --VBP, VBNC--> ota

Blocks, one file each in `cells/`: `ota.sp` (the op-amp; its note is `docs/opamp.md`),
`bias.sp`, `capdac.sp` (array, switches, DAC and decoder), `cmp_n.sp`, `cmp_p.sp`, `ladder.sp`,
`phasegen.sp`, and `mdac.sp` (the stage: wiring only).

## Results

| row | figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit | netlist |
|---|---|---|---|---|---|---|---|---|
| dc_gain | opamp_ol.dc_gain_db | 92.36 | 92.97 | 89.45 | 94.82 | 88.52 | >= 75 dB | schematic |
| phase_margin | loop.pm_deg | 82.62 | 89.9 | 85.15 | 79.44 | 75.77 | >= 50 deg | schematic |
| residue_error | residue.err_max_mv | 0.03347 | 0.07786 | 0.281 | 0.3313 | 0.742 | <= 0.55 mV | schematic |
| gain_error_mc | mc.gain_err_pct |  | 0.07604 (worst of 30) |  |  |  | <= 0.1 % | schematic |
| threshold_hi_mc | mc.thr_hi_err_mv |  | 13.28 (worst of 30) |  |  |  | <= 60 mV | schematic |
| threshold_lo_mc | mc.thr_lo_err_mv |  | 8.906 (worst of 30) |  |  |  | <= 60 mV | schematic |
| input_noise | model.noise_in_uv |  |  |  |  |  | <= 150 uV rms | not measured |
| supply_current | supply.idd_ma | 0.7943 |  |  |  |  | <= 1.7 mA | schematic |
| model_match | model.match_err_mv |  |  |  |  |  | <= 0.2 mV | not measured |
| dc_gain_stretch | opamp_ol.dc_gain_db | 92.36 |  |  |  |  | >= 85 dB (stretch) | schematic |
| pipeline_sndr_stretch | model.sndr_db |  |  |  |  |  | >= 58 dB (stretch) | not measured |
| vd_span | opamp_ol.vd_span_uv | 14.94 | 14.02 | 21.62 | 11.1 | 23.45 | <= 60 uV | schematic |
| p1_phase_margin | p1_loop.p1_pm_deg | 63.92 | 74.92 | 65.25 | 61.37 | 56.25 | >= 45 deg | schematic |
| doublet_tail | settle.settle_tail_mv | 0.1625 | 0.0681 | 0.0613 | 0.4799 | 0.6679 | <= 0.05 mV | schematic |
| threshold_edge_residue | threshold_edge.edge_err_max_mv | 0.0448 | 0.07365 | 0.172 | 0.1874 | 0.06522 | <= 0.55 mV | schematic |
| threshold_edge_valid | threshold_edge.edge_invalid | 0 | 0 | 0 | 0 | 0 | <= 0 decisions | schematic |
| feed_refp | residue.ifeed_refp_ua | 0.01265 | 0.01186 | 0.008459 | 0.009722 | 0.01083 | <= 0.1 uA | schematic |
| feed_vcm | residue.ifeed_cm_ua | 0.007586 | 0.004203 | 0.004184 | 0.006663 | 0.008931 | <= 0.1 uA | schematic |
| feed_refn | residue.ifeed_refn_ua | 0.008003 | 0.004171 | 0.00492 | 0.006626 | 0.00868 | <= 0.1 uA | schematic |
| feed_vsum | residue.ifeed_sum_ua | 0.03176 | 0.03175 | 0.03267 | 0.02908 | 0.03129 | <= 0.1 uA | schematic |
| ron_vin | switch_ron.ron_vin_ohm | 251.9 | 757.1 | 503.8 | 134.4 | 178 | <= 1000 ohm | schematic |
| ron_cf | switch_ron.ron_cf_ohm | 81.53 | 233.1 | 161.2 | 43.95 | 58.39 | <= 300 ohm | schematic |
| ron_refp | switch_ron.ron_refp_ohm | 544.3 | 561 | 627 | 447.6 | 495.3 | <= 1000 ohm | schematic |
| ron_vcm | switch_ron.ron_cm_ohm | 272.1 | 633.8 | 638.1 | 133.4 | 212.2 | <= 1000 ohm | schematic |
| ron_refn | switch_ron.ron_refn_ohm | 299.8 | 410.8 | 507.1 | 199.3 | 280.6 | <= 1000 ohm | schematic |
| nonoverlap_min | phasegen_t.nonov12_ns | 0.9788 | 1.16 | 1.521 | 0.6442 | 0.9121 | >= 0.5 ns | schematic |
| nonoverlap_max | phasegen_t.nonov12_ns | 0.9788 | 1.16 | 1.521 | 0.6442 | 0.9121 | <= 2 ns | schematic |
| p1e_lead | phasegen_t.p1e_lead_ns | 0.6436 | 0.7594 | 0.9515 | 0.441 | 0.5822 | >= 0.3 ns | schematic |
| dac_connection | phasegen_t.tdec_ns | 2.747 | 2.958 | 4.056 | 1.887 | 2.69 | <= 4 ns | schematic |
| cmp_decision_hi | cmp_t.tdec_hi_ns | 0.46 | 0.81 | 0.72 | 0.32 | 0.33 | <= 3 ns | schematic |
| cmp_decision_lo | cmp_t.tdec_lo_ns | 0.71 | 1.68 | 1.31 | 0.44 | 0.48 | <= 3 ns | schematic |
| cmp_valid | cmp_t.q_invalid | 0 | 0 | 0 | 0 | 0 | <= 0 decisions | schematic |
| ladder_tap_hi | cmp_t.vth_hi_err_mv | 0.9951 | 0.915 | 0.8992 | 1.109 | 1.09 | <= 2 mV | schematic |
| ladder_tap_lo | cmp_t.vth_lo_err_mv | 0.9949 | 0.9147 | 0.899 | 1.109 | 1.091 | <= 2 mV | schematic |
| decision_on_held_vin | case2_release.wrong_held | 0 | 0 | 0 | 0 | 0 | <= 0 decisions | schematic |

Generated by tools/results_table.py from the CI run of commit d3a22f5 on a fresh clone (.ci/run: signoff run signoff/mdac.toml, 2026-12-24, 830 s on 8 cores).

An empty cell is a corner the row does not apply to (the specification sets supply current and
the stretch at tt, mismatch at ss_cold) or, where the netlist reads "not measured", a row whose
bench is not built yet. Unmet: residue_error at ff_hot, and the own rows doublet_tail (every
corner) and dac_connection (ss_hot); each is in `signoff/pending` with its reason. In the 30
mismatch samples (24 simulations each), 115 simulations needed one of the mc bench's
operating-point fallbacks (`benches/mc.py`; at most 12 in one sample).

Every figure is on the schematic netlists: the op-amp core is not drawn yet, so the rows that
the specification sets on the extracted core (DC gain, phase margin, residue) still stand on
the schematic, and the layout is pending. The mismatch rows show the worst of the 30 samples.
What is unmet, and why, is listed in `signoff/pending`; the review table is `docs/review.md`,
and each design failure met so far is in `docs/design-notes.md`.

## Sign-off

The project needs `signoff` (the sign-off tool on this machine's PATH), with ngspice 45, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3.11 or later and make. `signoff run signoff/mdac.toml`
judges every row of the specification (the locked `signoff/mdac.limits.toml`) and the project's
own rows (`signoff/mdac.toml`) at every corner; its last line is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. The stage is not signed off.

## Use

    make typ       the whole stage on transistors at tt: residue, opamp_ol, loop, supply
    make test      pytest (gain fit, threshold finder, worst-case picker, ngspice runner,
                   the second review's case 1), then signoff run signoff/mdac.toml

Other targets:

    make corners                  every bench at ss_cold, ss_hot, ff_cold and ff_hot
    make mc VDD=1.08 CORNER=slow  30 fixed-seed mismatch samples (CORNER: slow = ss_cold,
                                  typ = tt, fast = ff_hot; VDD within 1.08 ... 1.32 V)
    make layout | pex | model | datasheet   not built yet: they stop with a message

`.ci/run` installs what it uses, runs `make test` with an empty HOME and prints
`signoff/pending`. On a fresh clone of d3a22f5 its `make test` took 830 s on 8 cores (the limit
is 60 minutes) and ended SIGNOFF OPEN.

Benches are plain ngspice decks in `benches/` (the stage's bench fixture is
`benches/fixtures/stage.sp`); the mismatch bench is `benches/mc.py`, which uses the helpers in
`bugle/`. Test inputs are in `tests/cases/`.

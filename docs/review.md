# Review table

The design review of the plan (DR1 to DR10) and the second review's cases, each with the bench
or test that covers it and its latest figure. Figures are from the sign-off run named in the
README's table of results (`signoff run signoff/mdac.toml`, schematic netlists), unless a line
names another run. A row that is not met stands in `signoff/pending` with its reason.

| id | finding | covered by | latest figure | state |
|---|---|---|---|---|
| DR1 | stage 1's output pole left in the loop | loop (pm_deg, every corner); pole-zero list in docs/opamp.md | pm_deg 75.8 (ff_hot) to 89.9 deg (ss_cold); A is the dominant pole (1.6 kHz at tt) | met on the schematic |
| DR2 | the ladder's DC current through the reference feeds | ladder on its own pins VRLP, VRLN; residue at D = +-1 (err_d1_mv) and the feed currents (rows feed_refp, feed_vcm, feed_refn, feed_vsum) | feeds at most 0.033 uA (VSUM, ss_hot) against 0.1 uA | met |
| DR3 | finite-gain error counted from VCM | opamp_ol vd_span_uv (row vd_span) | 11.1 to 23.4 uV against 60 uV | met |
| DR4 | settling budgeted as a single pole | residue at every corner; settle bench | residue 0.033 (tt), 0.078 (ss_cold), 0.28 (ss_hot), 0.33 (ff_cold), 0.74 mV (ff_hot) | ff_hot pending |
| DR5 | the doublet's spacing unbounded | settle bench (row doublet_tail) | 0.061 (ss_hot) to 0.67 mV (ff_hot) against 0.05 mV | pending at every corner |
| DR6 | noise sized on the wrong capacitor | op-amp note: gm1, fu, Cc2 | gm1 1.23 mS, fu 129.7 MHz, Ceq = gm1/(2 pi fu) 1.5 pF, Cc2 1.25 pF (tt) | met; the noise row itself waits for the model |
| DR7 | CMOS switches near threshold at 1.08 V, -40 C | switch_ron at every corner (rows ron_*) | VIN 757, Cf 233, VREFP 627, VCM 638, VREFN 507 ohm (worst corners) | met |
| DR8 | the loop bench measured another loop | loop bench as described: ota, capdac and bias in P2, D = -1, 0, +1, OUT servoed to 0.24, 0.54, 0.84 V, load on its own source, Middlebrook probe at OUT | worst of three printed | met |
| DR9 | no room for the model-match row | the model (not built yet) | none | pending (model) |
| DR10 | thresholds on the grid, untested first cycle, loose tolerance | residue: 24 mV grid, dummy cycle, reltol 1e-5; threshold_edge (rows threshold_edge_residue, threshold_edge_valid) | edge residue at most 0.19 mV (ff_cold), no invalid decision | met |
| case 1 | Cc1 across stage 2 cannot make the cascade zero | tests/test_review_case1.py (linear pole-zero models); stage 2 split; loop and doublet_tail rows | plan: one zero at +1e9 rad/s (RHP); built structure: -1/(r21 Cc1) | fixed; its doublet's spacing pending (DR5) |
| case 2 | comparators deciding on a released VIN | track-and-hold in cmp_n and cmp_p; the fixture releases VIN 0.5 ns after P1 falls in every stage bench; case2_release (row decision_on_held_vin) | 0 wrong decisions at 1 mV from a 0.675 V threshold, every corner | fixed |

Notes on what was and was not shown:
- Case 2: with the comparators as built (0.3 to 1.7 ns decisions), a copy that tracks the live
  VIN (TRK held on) also decided right in case2_release at tt and ss_cold, down to 0.2 mV of
  overdrive (hand runs of the bench with its overdrive edited, through a development
  configuration; not committed); the fault therefore shows only for a comparator near the plan's 3 ns budget, which
  no bench emulates. The fault in the plan's bench (VIN held 10 ns into P2) is fixed regardless.
- Mismatch determinism: one sample's runs differ only in .param values; two runs with the same
  seed and different parameters gave identical drawn device currents, and different seeds gave
  different ones (hand check of 2026-12-24 on two NMOS at ss_cold, not a committed test).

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

RESULTS_TABLE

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
`signoff/pending`.

Benches are plain ngspice decks in `benches/` (the stage's bench fixture is
`benches/fixtures/stage.sp`); the mismatch bench is `benches/mc.py`, which uses the helpers in
`bugle/`. Test inputs are in `tests/cases/`.

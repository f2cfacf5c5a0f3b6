# bugle-mdac

bugle-mdac is a single-ended 1.5-bit residue stage (multiplying DAC) for a 10-bit, 10 MS/s
pipeline ADC in the column-group readout of an image sensor, on IHP SG13G2. It samples VIN
(0.54 V +- 0.3 V) on Cs = Cf = 1.5 pF, decides D = -1, 0, +1 with two StrongARM comparators at
VCM +- 75 mV, and amplifies the residue VRES - VCM = 2 (VIN - VCM) - D VREF with a flip-around
array and a three-stage op-amp with cascade-zero compensation, so that it holds 10-bit residue
accuracy with the core supply down to 1.08 V. The whole stage runs on transistors (hand-written
SPICE of sg13_lv devices, cap_cmim and rppd), and the op-amp core is drawn in Magic and runs
extracted in every stage bench. The Python model, the pipeline's digital error correction and
the datasheet come later.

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
    IBIAS (10 uA) --> [bias] --VBP, VBPC, VBO, VBNC--> ota

Blocks, one file each in `cells/`: `ota.sp` (the op-amp; its note is `doc/opamp.md`),
`bias.sp`, `capdac.sp` (array, switches, DAC and decoder), `cmp_n.sp`, `cmp_p.sp`, `ladder.sp`,
`phasegen.sp`, and `mdac.sp` (the stage: wiring, and the estimated wire loads of the blocks that
are not drawn). The op-amp core's layout is made by `layout/ota.tcl` (`make layout`).

## Op-amp core layout

The core (`cells/ota.sp`, with Cc1, Cc2, Rf and the keeper's capacitor) is drawn from the kit's
device generators by `layout/ota.tcl`. Its area from signoff (ota.area_um2) is AREA_UM2 um2.
The kit's DRC deck that signoff runs in full, including the latch-up tie distance (LU.b) and the
wide-metal spacing rules, reports no violation, and LVS matches (`signoff run signoff/ota.toml`,
RUN_NAME). The bias block, the capacitor array, the comparators, the ladder and the phase
generator are not drawn and carry estimated wire loads.

![Op-amp core layout](doc/ota_layout.png)



## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff` (the sign-off tool on this machine's PATH), with ngspice 45, Magic,
KLayout's Python module (`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 or
later and make. `signoff run signoff/ota.toml` judges the drawn op-amp core alone (DRC, LVS,
extraction, area and its DC gain at every corner, extracted). `signoff run signoff/mdac.toml`
judges every row of the specification (the locked `signoff/mdac.limits.toml`) and the project's
own rows at every corner, with the op-amp core extracted. The last line of each run is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`. The stage is not signed off.

## Use

    make test      pytest, make layout, then signoff run on signoff/ota.toml and signoff/mdac.toml

Other targets:

    make typ                      the whole stage at tt: residue, opamp_ol, loop, supply
    make corners                  every bench at ss_cold, ss_hot, ff_cold and ff_hot
    make mc VDD=1.08 CORNER=slow  30 fixed-seed mismatch samples (CORNER: slow = ss_cold,
                                  typ = tt, fast = ff_hot; VDD within 1.08 ... 1.32 V)
    make layout                   the op-amp core's GDS in build/layout
    make pex                      layout, extraction, the core's opamp_ol and the stage's residue
    make model | datasheet        not built yet: they stop with a message

`.ci/run` installs what it uses, runs `make test` with an empty HOME and prints
`signoff/pending`. CI_TIME

Benches are plain ngspice decks in `benches/`, with the stage's fixture in
`benches/fixtures/stage.sp`. The stage benches start from 0 V with the supply and bias ramped and
hold P1 for 150 us before the measured cycles, since ngspice's operating-point search fails on
the whole stage (DR12). The mismatch and doublet benches are Python command benches that use
`bugle/`. Test inputs are in `tests/cases/`, and the planted faults in `tests/faults/`. The review
table is `doc/design_review.rst`, and each design failure met so far is in `doc/design-notes.md`.

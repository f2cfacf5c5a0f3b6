# Design notes: failures met, with cause and fix

Each entry names the block, what failed, why, and what was changed. Figures come from
`signoff sim signoff/mdac.toml BENCH --corner C` (or a block's development configuration with the
same decks) on the schematic, unless an entry says otherwise.

## Plan

**The plan's cascade zero did not exist (second review, case 1).** Cc1 from A to stage 2's
cascode node (or to B) gives the path A to B a single right-half-plane zero at +gm2/Cc1, and no
left-half-plane zero to cancel p2. Shown on linear models by `tests/test_review_case1.py`
(ngspice pole-zero analysis). Fix: stage 2 is two NMOS branches gated by A; Cc1 closes around the
compensation branch 2.1 only (output N), and the gain branch 2.2 drives B. The zero is then
-1/(r21 Cc1).

**Comparators decided on a released VIN (second review, case 2).** A preceding stage stops holding
VIN right after this stage's P1; the comparators strobe as P1 falls. Fix: each comparator tracks its
inputs on capacitors while P1E is high and decides on the held values; the bench fixture releases
VIN 0.5 ns after the stage's own P1 falls, in every stage bench.

## Op-amp and bias

**Cascode gate too high (bias).** The VBNC stack's triode foot (0.5/2 um) set VBNC to 0.78 V at
tt; the stage-2 cascodes' sources sat 0.1 V under B and the cascodes were in triode. Fix: a
wider, shorter foot (1/1 um): VBNC 0.52 to 0.61 V over the corners, cascode sources 0.14 to 0.19 V.

**Node N had no DC level under mismatch.** Branch 2.1 is a replica of 2.2, so at every nominal
corner N sits within 1 to 29 mV of B. In 10 mismatch samples at ss_cold N spread with sigma
0.17 V (3 % current mismatch times r21 ~ 200 kohm): at 3 sigma it rails. A resistor from N to B
moves the doublet up by (1 + r21/R) and keeps its relative spacing, so it was dropped. A fast
local loop (1 uA error pair, 3 pF) rang near 670 kHz. Fix: a slow local loop (4 nA error pair,
5 pF, a 6/6 um sink) holds N on B: sigma 6 mV in the same samples. Its crossover, tens of kHz,
still mixes with the doublet (complex pole and zero pairs in the AC fit).

**P1 phase margin 42.7 deg at ff_hot (own budget 45).** Node A's pole (gm21 over C_A) with
L = 1 um stage-2 drivers. Fix: drivers at L = 0.5 um: 56 to 75 deg over the corners.

**Rf sized for the amplify load only.** Rf = (1 + CL/Cc2)/gm3 with CL = 3.9 pF is about
0.8 kohm and gave the P1 loop too little lead; 1.3 to 1.9 kohm mended P1 but put Rf's zero below
the amplify crossover (fu 180 MHz, Ceq 1.1 pF). Kept: about 0.9 kohm; the P1 margin came from the
shorter stage-2 drivers instead (previous note).

**Crossover at ss_hot 29 MHz (budget beta x fu >= 40 MHz).** Fix: tail 140 to 160 uA, pair
80 to 100 um, Cc2 1.5 to 1.25 pF: 40.6 MHz at ss_hot, Ceq = gm1/(2 pi fu) = 1.5 pF at tt.

**The doublet's slow tail at tt (residue 0.85 mV at VIN = 0.84 V).** With Cc1 = 21 pF from the
hand numbers (r21 Cc1 = r22 A3 Cc2), the settle bench at tt left 0.40 mV between 48 ns and 2 us
and the residue grew with the output step (0.40 mV at 0.24 V to 0.85 mV at 0.84 V). Sweeping Cc1
on the settle bench at tt (4 units of 50 to 88 um square) moved the error at 48 ns from 1.16 to
0.32 mV. Fix: Cc1 = 4 x 11.6 pF (46 pF): the slope went, and what was left was an offset (next
note). Cost: about 31000 um2 of MIM; the doublet still sits near 10 to 70 kHz, and its spacing
over the corners is not bounded (doublet_tail stays pending).

**Loop bench: D never reached the capdac; false operating point at 0.84 V, ss_hot.** A control
vector shared its name with a node, so all three cases ran at D = -1 (fix: other names); the DC
servo found a second solution with SUM at -0.99 V (fix: its correction clamped to +-0.2 V).

**Residue 0.74 mV at ff_hot, VIN = 0.84 V (limit 0.55 mV); open.** The error is under 0.1 mV up
to an output of 0.77 V and then grows steeply (0.19, 0.39, 0.74 mV at 0.79, 0.82, 0.84 V). First
suspect, the top-plate switch leaking from OUT into SUM in P2: a 0 V source in series with it in
the settle deck at ff_hot read 2 pA at 48 ns and 22 pA at 250 ns into P2, which moves OUT by well
under 0.01 mV, so it is not the cause. The settle bench at ff_hot shows 0.67 mV between 48 ns and
2 us (and 1.5 mV of drift to 2 us), so the doublet and the N-keeper loop are the suspects; not
yet traced (attempt 1 of this row).

## Capacitor array, switches and phases

**VIN switches 1093 ohm at ss_cold (budget 1 kohm).** Sized from a single-finger sweep at
L = 0.3 um; in the cell the NMOS gave out sooner. Fix: L = 0.5 um (lower threshold), wider:
757 ohm; the Cf switch 233 ohm (budget 300), the VCM leg 634 ohm.

**Top-plate offset 0.78 mV with a half-size dummy (budget 0.15 mV).** The main switch puts well
under half its channel charge on SUM. Fix: a 2.3 um dummy nulled it with an ideal op-amp; with
the real op-amp the stage at tt still showed +0.34 to +0.41 mV (after the Cc1 fix), and 3 um
gave -0.42 to -0.48 mV (about -1.2 mV per um). Fix: 2.62 um: residue at tt 0.034 mV
(`signoff sim signoff/mdac.toml residue --corner tt`). The null is empirical at tt, not a
matched cancellation; it spreads over the corners.

**Non-overlap 0.32 ns and P1E lead 0.33 ns at tt.** Only minimum-length gates between the NOR
feedback points. Fix: one L = 2 um stage and two L = 0.6 um stages: 0.6 to 1.5 ns, lead 0.44 to
0.95 ns over the corners.

**A DAC leg closed for 0.7 ns before the decided one (decoder).** The enable delay chain
(L = 1 um) let the legs close 2.5 ns after P1 fell, before a 3 ns decision. Fix: L = 1.3 um. The
price: 4.06 ns from P2 to a leg at ss_hot against the 4 ns window (dac_connection pending).

**The static operating point failed with NaN (idle decoder, -40 C; whole stage at ss_cold with
mismatch).** The stage's direct Newton operating point returned NaN in the kit's rppd model far
from the solution (replacing the ladder's or Rf's rppd by a plain resistor made one failing case
converge). In the first whole sign-off run 6 of the 30 mc samples stopped there. Fix:
`rshunt=1e12` and `noopiter` in the sign-off options; a first guess (`.nodeset`) for the analog
nodes in the bench fixture; in the mc bench, each sample's own operating point kept as the first
guess of all its runs, then for a run that still fails, in turn a looser Newton voltage
tolerance, the KLU solver, a tighter pivot tolerance, and an operating point found at the run's
own VIN. The bench prints how many runs needed any of it (op_fallback_runs, up to 12 of 25 in a
sample). A uic start from the sample's operating point was tried and failed at its first step.

**Decoder delay 4.06 ns at ss_hot (own row, 4 ns).** A chain at L = 1.15 um met it (1.6 ns) but
at ff_cold closed the VCM leg for 0.2 ns before the decided leg, against the bench's emulation
of a comparator deciding 3 ns after P1 falls. Put back to 1.3 um; pending.

## Comparators and ladder

**7 mV offset and hysteresis from the output latch (cmp_n draft).** The SR latch loaded the two
StrongARM outputs unequally, by its last state. Fix: each output drives an identical inverter
that sets or resets the latch: -0.7 mV at tt, most of it the tap error.

**Track switches too weak at ss_cold (draft).** 0.5 um / 0.13 um NMOS near threshold at
0.615 V. Fix: NMOS L = 0.5 um, PMOS 4 um: the 100 fF holds track in about 1 ns.

**Ladder taps took 14 ns to recover (budget 5 ns).** 26 uA ladder, 5.4 kohm tap resistance. Fix:
80 uA (0.93 kohm units): 3.4 to 4.5 ns; the 50-ohm feeds then move each tap by about 1 mV (budget
2 mV).

**Tap kick from the track switches' edges.** Fix: NMOS 1.7 um, so the NMOS channel charge and the
PMOS overlap cancel: 1.0 to 2.4 mV, back within 0.1 mV in 1.3 ns.

**Input slew coupled onto the taps through the pair in reset.** The floating tail followed the
higher input. Fix: a small reset device holds the tail at the rail in reset: tap settling 0.9 ns
at tt in every cycle.

## Benches

**`>` and `<` in an ngspice `let` are output and input redirection, `?:` gives wrong results in
`let`, and `e` is a constant.** The residue bench first printed no D and an error of 2.71828 for
every point; the comparator bench counted garbage. Fix: `gt`/`lt`, `if` blocks, no variable
named `e`.

**The plan's bench held VIN 10 ns into P2 (second review, case 2).** Fix: the fixture's VIN
follows a preceding stage: it heads back to 0.25 V at 120 V/us from 0.5 ns after the stage's own
P1 falls.

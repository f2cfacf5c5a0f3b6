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

**Residue 0.74 mV at ff_hot, VIN = 0.84 V (limit 0.55 mV).** The error was under 0.1 mV up
to an output of 0.77 V and then grew steeply. Cause: at the start of P2 the Cf bottom plate (at
VIN) meets OUT (at VSUM) while Cs's bottom plate floats until its DAC leg closes 2 to 4 ns later,
so SUM is driven about 0.12 V below ground at ff_hot and the top-plate NMOS conducts about 1 fC
from OUT into SUM (a 0 V source in series with it read this charge in the residue deck, 52 to
100 ns). Raising VSUM to 0.30 V removed it (development runs), but changes the plan's interface.
Fix: the DAC legs close on the comparators' completion (0.3 to 2 ns), so Cs's plate is held before
SUM moves far. With the op-amp changes below the residue is met at every corner (README's table).

**Unequal stage-2 loads and a shared bias line (DR11).** The output source's Cgd kicked VBP, and
the unequal loads (84 against 72 um) turned the kick into a stage-1 error. Fix: equal 72 um
loads, the keeper fed from a source of its own, and the output source on its own line VBO.

**A series RC on the bias lines made a residue that depended on the last cycles.** With rppd
20.8 kohm and a MIM capacitor between each diode and its line, a fit of the loop gain showed a
closed-loop doublet near 0.6 to 0.7 MHz (-0.04 to -0.08 mV at 48 ns, tt), and the residue bench
showed errors that grew over several cycles. Fix: the capacitor sits on the diode's own node; VBO
carries 29 pF, which takes its kick's closed-loop doublet near 2 MHz from 0.11 mV to 3 uV at tt
(doublet bench with an ideal capacitor as the reference, development runs).

**Doublet 0.35 to 0.67 mV (doublet bench, DR20).** The cascade zero z_C1 = 1/(r21 Cc1) and p2
both scale with 1/r_oS2, and their spacing with |Cc2/Cc1 - 1/A3|, where A3 falls as OUT nears
0.24 V. Attempts, each with the doublet bench at tt and ff_hot (worst of OUT = 0.24, 0.54,
0.84 V): (1) PMOS cascodes on the stage-2 loads and the keeper's current moved to the cascode
source C21: 0.16 mV at tt; the 20 kHz mode stayed, set by the NMOS side, whose drivers sit near
triode (C21 about 0.16 V). (2) Cascodes 32 um wide, so they saturate at a lower VDS: tt 0.062,
ff_hot 0.23 mV. (3) Tail 300 uA and pair 2 x 200 um (gm1 doubled), Cc1 and Cc2 rebalanced: tt
0.043, ss_cold 0.037, ss_hot 0.052, ff_cold 0.055, ff_hot 0.095 mV. A longer output driver
(0.45 um) raised A3 but moved the balance the wrong way at ff_hot (0.29 mV). These runs read the
corners as pulling the balance apart (tt wanting more Cc1 at 0.54 and 0.84 V, ff_hot less at
0.24 V). That reading came from the 0.59 V step put on the 0.24 V level (DR22, section Benches),
and half of the tt figure came from the bias lines (DR21, next notes). The row is met since the
op-amp was resized (below).

**Bias-line modes in the doublet figure at tt (DR21).** On the landed circuit (commit 29187f8,
doublet bench of three levels, core extracted, tt) the 0.84 V level's tail of 0.085 mV was a
23.2 kHz term (+0.043 mV), a 0.64 MHz term (+0.016 mV) and a 1.84 MHz term (+0.026 mV). One line
at a time was held by an ideal 100 uF capacitor (to VDD, VBNC to ground) in a copy of the deck,
outside CI (`signoff sim signoff/mdac.toml doublet --corner tt` in four clones of 29187f8). VBP
held: the 1.84 MHz term went (a 3.1 MHz term of -0.005 mV was left). VBO held: the 0.64 MHz term
went. VBPC or VBNC held: no change. Each mode is its diode's gm over the line's capacitance:
XMpd (0.12 mS) over the 5.4 pF MIM and the tail's and loads' gates on VBP, XMod over the 29 pF
MIM on VBO. The output step kicks both lines (the output source's Cgd, the cascode sources) and
they recover over one to three cycles, which also carries errors into the next cycles. Fix: no
capacitor on VBP, VBPC or VBNC, whose modes then lie above 4 MHz and settle in a phase (both MIM
groups removed, same runs: only the 23 kHz term left, 0.044 mV at tt); VBO keeps a MOS capacitor
for its noise (next note but one).

**About 95 pF of compensation and bias MIM around 3 pF of signal (DR26).** In this topology the
high-frequency loop sees node A loaded by gm21 through Cc1, so fu = gm1 gm22 / (2 pi gm21 Cc2),
and the doublet cancels when Cc1 = A3 Cc2 r22 / r21. With the branches as copies (gm22/gm21 =
r21/r22 = 1) this is Cc1 = A3 Ceq, Ceq = gm1 / (2 pi fu): noise and speed fix Ceq near 1.5 to
2 pF, so Cc1 is set by A3 (17.6 with the landed output stage, hence 46 pF with Cc2 2.9 pF). The
slow term per unit mismatch of the pair is p2/fc = gm21 / (beta gm1 A2 A3). Steps, each on the
schematic with `signoff sim signoff/mdac.toml BENCH --corner C --schematic` (doublet figures
scaled by each level's own step):
(1) Stage 1 halved (tail 150 uA, Cc2 1.5 pF) and branch 2.1 at half width (r21 = 2 r22, Cc1
13 pF): the doublet was met everywhere (at most 31 uV), but halving gm21 doubled fu and lowered
A's pole, so the reset phase margin fell to 46.0 deg at ff_hot and 47.7 deg at ff_cold. Rf swept
from 1 to 7 um long: 3.3 um was best and still short of 50 deg.
(2) Branch 2.1 a copy again (reset margin 63.6 and 65.9 deg), output NMOS at 0.13 um (32 um) to
raise B by 0.1 V for the NMOS stack's headroom at ff_hot: A3 about 15, so the balance needed
22 pF. NMOS cascodes at L = 2 um raised r2 by 30 % but put a pole near 170 MHz at C21 and C22:
reset margin 56.8 deg, and the sampled op-amp noise rose from 121 to 190 uV. Back to L = 1 um.
(3) Output PMOS at minimum length too (72/0.13 um, its diode XMod at the same length): A3 is 7.1
to 8.7 over the corners and OUT = 0.39 to 0.84 V, flat because both output devices now have
short-channel output resistance. Cc1 14.7 pF then balanced (worst 34 uV), but the sampled
op-amp noise was 139 uV: XMod's noise, times the mirror's 36, reached OUT unfiltered once the
29 pF had gone. A MOS capacitor on VBO (1.1 pF) took it to 129 uV.
(4) Ceq raised for the noise: tail 215 uA, pair 2 x 135 um, Cc2 1.84 pF, Rf 2.6 um, Cc1 18.5 pF
(three 64 um units). Doublet at most 23 uV at every corner (five levels), reset margin 63.2 deg
at ff_hot, sampled op-amp noise 113 uV (the landed core gave 114 uV on the same deck).
A Ceq of 2.2 pF gave 106 uV but wanted 21.6 pF of Cc1.
The keeper pair's tail went from 16 to 2 nA, with Ce from 7.4 to 3.8 pF. Its loop crossed near
the doublet (slow pole at 37 to 39 kHz with 16 nA, where the bare pair is near 20 kHz) and took
r21 down with it; at 4 nA the pole sat at 20 kHz and the ff_hot tail fell from 43 to 12 uV. The
smaller Ce keeps the slew (0.5 mV/us) and crossover of a 4 nA pair on 7.4 pF.
MIM in the op-amp and bias blocks: 95 pF before, 24.1 pF at this step (Cc1 18.5, Cc2 1.84, Ce
3.8), 24.7 pF as drawn (Cc1 19.1 pF, next notes).

**Reset phase margin 47.6 deg at ff_hot once extracted (limit 50).** The kit's cap_cmim model
leaves out the plates' parasitics to the substrate, which extraction adds: about 0.22 pF on N
from Cc1's bottom plates, worth 7 deg at ff_hot, and 15 deg for all the core's wiring. Fix: Cc2
from 2.26 to 2.9 pF (44 um square), 58.7 deg at ff_hot with the extracted loads estimated on the
schematic; Cc1 to six units to keep the doublet's balance.

**No operating point for the whole stage at several corners (DR12).** ngspice's Newton, gmin and
source stepping failed at ss_cold, ss_hot, tt or ff_cold by turns, with the tolerances and first
guesses tried. Two causes. The comparators' output latches held through P1, so the stage had
three DC solutions: fixed in the circuit, the latches are cleared while the inputs track. And the
reset switch's gate comes from the phase generator: the same netlist with that gate tied to VDD
converged at once, so the homotopy fails on the logic-driven switch inside the op-amp's loop.
Fix: every stage bench starts from 0 V with supply and bias ramped, holds P1 for 150 us (the
keeper's settling, startup bench) and keeps only the cycles. Loosening RELTOL to 2e-5 for the
first nanosecond (ngspice's stop and resume) did not help: the tolerance set before resume was
not taken up.

**Keeper range.** A 2 uA keeper source (2/1 um) left under 3 sigma of the two branches' mismatch
(about 0.9 uA sigma). Fix: 6 uA (6/1 um) with a 3/6 um sink; the replica diode keeps the same
current density, so E's preset still matches.

**Gain error 0.199 % in 2 of 30 mismatch samples (limit 0.1 %).** `make mc VDD=1.08
CORNER=slow` on the schematic (op-amp core not extracted), with a 4 nA keeper pair: in sample 7
N sat at 0.21 V against B at 0.53 V when the cycles began, with E 62 mV below its preset and still
slewing at 0.54 mV/us. The mismatch of the two stage-2 branches needs E about 100 mV from the
replica's level, which the 150 us power-up of the benches could not reach. Fix: the pair's tail
at 16 nA (0.6/60 um): in the same sample, rerun by hand, N settles within 2.4 mV of B and the gain
error falls to 0.057 %. The sign-off run's mismatch rows are on this circuit.

**Reset phase margin 54.0 deg at ff_hot once extracted, 49.8 deg at ff, 85 C, 1.08 V.** The
drawn core (section Op-amp core layout) adds about 115 fF of Cc1's bottom plate to N, which Cc1
ties to A near the reset crossover. Attempts, each with `signoff sim signoff/mdac.toml p1_loop
--corner ff_hot --at vdd=1.08` on the schematic (58.3 deg as the core was drawn): (1) stage-2
NMOS cascodes 32/0.5 um in place of 48/1 um, so their source nodes' pole moves up: 61.1 deg,
kept, with Cc1 from 18.5 to 19.1 pF to rebalance the doublet (next note); (2) both stage-2 branches at 4/3 of
their current and width, for a higher pole at A: 61.2 deg, not kept; (3) Rf at 2.8, 3.0 and
3.4 um: 62.8, 64.5 and 67.5 deg (with (4)), but the sampled op-amp noise rose by 4, 8 and
21 uV; (4) output stage at 5/4 of its width and current: 64.2 deg for 5 uV more noise. The noise
row is the tighter (next note), so only (1) was kept: extracted, 57.3 deg at ff_hot in the CI run of
commit c761d9f. The noise figures of (3) and (4) were read on BS alone, and the margin at VIN =
0.54 V alone (entry Sampling phase, below).

**Doublet terms that only the drawn core showed.** On the extracted core (`signoff sim
signoff/mdac.toml doublet --corner C`, commit e4d553a) ff_cold read 48.7 uV: besides the 51 kHz
cascade-zero term (+38 uV), a 440 kHz term (-18 uV) and a 6 MHz term (+26 uV) at 0.84 V. The
440 kHz term was the output's step reaching the keeper: 1.66 fF from OUT onto E1, the error pair's
mirror node at 1 nA. Deleting that one capacitor from the extracted netlist (a diagnostic outside
CI) took the term to -5 uV and the 51 kHz term to +22 uV; the layout then moved the keeper's rows
clear of Cc2's bottom plate (0.017 fF, section Op-amp core layout). The 6 MHz term was VBP's own
mode, its 10 uA diode against about 3 pF of gates; with the diode at 20 uA it left the slow band
(ff_cold 22 uV in the same diagnostic). The cascade-zero term then spread from +23 uV (ff_cold) to
-38 uV (ss_hot) at 0.84 V with Cc1 at 19.6 pF; 18.5 pF gave +38 and -13 uV, and 19.1 pF gives
+31 and -26 uV (worst 32 uV over the five corners).

**Input noise 139.7 uV at tt, extracted (limit 150 uV, 7 % margin).** The landed op-amp had 13 %
(129.8 uV) with Ceq near 2.9 pF and Cc1 at 46 pF. Since Cc1 = A3 Ceq and A3 cannot go much under 8
with both output devices at minimum length, Cc1 at most 20 pF holds Ceq under 2 pF, and the noise
follows Ceq: in P2 the pair (37 % of the term) and the stage-2 devices (27 %, referred to the
input through gm1/gm21 near 1.7) dominate. Attempts on the schematic (model bench at tt, or the
noise decks run alone): Ceq 1.5 pF, 146 uV; Ceq 2.2 pF, 138 uV with Cc1 needing 21.6 pF; Ceq
1.84 pF, 146 uV (140 uV extracted). These figures read the sampling connection on BS alone;
read on SUM the same circuit gave 150.6 uV (next note).

**Gain error 0.159 and 0.337 % in mismatch samples with the 2 nA keeper.** `signoff sim
signoff/mdac.toml mc --corner ss_cold --samples 6 --schematic` on commit def851a gave 0.016 to
0.159 % (sample 2), the same failure as the 4 nA keeper's above: E slews at 0.5 mV/us (less at
-40 C) and the branches' mismatch moves it well off its preset. A 400 us hold mended sample 2
(0.016 %), but sample 7 then gave 0.337 %: a probe of its run (outside CI) showed N 0.40 V under B
at 398 us, with E still falling at 0.3 mV/us. Fix: the keeper's tail at 4 nA (XMet 0.15/60 um),
which the doublet still allows (at most 38 uV, schematic), and the mismatch bench's gain run holds
P1 for 500 us (a few hundred steps at the 1 us cap). In sample 7 N then comes within 0.10 V of B
at 300 us, 14 mV at 350 us and 7 mV at 398 us, with E 0.21 V under its preset. A keeper source of
10 uA in place of 6 uA (more range, more gm in XMx) raised the tt doublet term from 14 to 65 uV
and was not kept. At the nominal corners the preset leaves E close and the startup bench reads
46 to 122 us, inside the 150 us hold of the other stage benches.

**Sampling phase: the noise run read BS alone, and the reset margin came from one VIN.** (1)
`benches/model/noise_p1.sp` asked for v(xdac.sum, xdac.bs). SUM is a port of capdac, so the
flattened netlist has no node xdac.sum, and ngspice made a new, unconnected one without an error.
The run measured BS alone, which the op-amp reaches only through the sampling switches. Read on
SUM, the op-amp and bias share was 119.3 uV and the estimate 150.6 uV at tt (`signoff sim
signoff/mdac.toml model --corner tt` on commit 38ba0f7). Fix in the bench: both noise decks name
their nodes once and stop when one has no operating point. (2) p1_loop held VIN at 0.54 V. In the
sampling connection the op-amp drives Cs + Cf through the top-plate switch XMt (about 0.8 kohm at
tt), and the sampling switches sit between the capacitors' other plates and VIN. The series
resistance puts a pole near 55 MHz in the feedback path, and the sampling switches' own part a
zero above it. At mid-range both devices of each sampling switch are weakest, so the zero is
lowest and leads the most; towards either end it moves up and the margin falls. At ss and 1.08 V
with best-case resistors and capacitors (the crossing ss_bcs, where Rf and Cc2 are also low)
p1_loop gave 49.4 deg at -40 C and 46.9 deg at 85 C, both at VIN = 0.24 V. Fix in the bench:
p1_loop prints the worst of VIN = 0.24, 0.54 and 0.84 V, ss_bcs is a corner of the stage's
configuration, and the row reset_phase_margin_bcs holds it at -40 and 85 C.

Diagnostics, outside CI, with the p1_loop and noise decks run by hand on the extracted core: XMt
as an ideal 10 ohm resistor gave 63.6 and 59.2 deg at ss_bcs, -40 and 85 C; both sampling switches
as fixed 300 ohm resistors gave 53.8 deg at every VIN (-40 C). Read on SUM, the sampling term's
largest shares were the input pair (66 uV), the stage-2 loads (51 uV), the mirror (42 uV), the
stage-2 drivers (41 uV), Rf (32 uV) and VBO's MOS capacitor (29.5 uV). That capacitor (10/10 um,
drain, source and bulk on VDD) is a gate over a channel of some 50 kohm, and its channel's noise
reaches the gate above a few megahertz, where the loop no longer holds OUT. The noise moves with
the reset loop's margin at about 0.6 to 0.9 uV a degree for each lever below.

Attempts, each on the extracted core with the noise decks at tt and p1_loop at ss_bcs (-40 and
85 C), run by hand outside CI, and the residue or model bench with `signoff sim` where named:
- Noise (1): VBO's capacitor as MIM of the same 1.1 pF: 146.9 uV. As 2.2 pF (38 um square):
  144.6 uV, but the output step's kick on VBO then decays in 15 ns, not 8 ns. With that change
  alone the whole stage's VRES at VIN = 0.84 V rose by 0.12 mV (0.839902 to 0.840018 V), where Rf
  at 3.2 um alone left it at 0.839907 V (`signoff sim signoff/mdac.toml residue --corner tt`, one
  change each). The model has no term for it, so model_match read 0.232 mV at tt against 0.2 mV
  (model bench with both changes): not kept. Kept: 2.2 pF with XMod and its feed at twice their width and current (20 uA, an 18:1
  mirror), so that the line's decay is 7 ns again, 146.1 uV. With XMno in two fingers the
  operating point of the model's offset deck failed at tt, so XMno is one finger 4 um wide.
- Margin (1): XMt 1.5 and 2 times as wide, its dummy scaled: 52.9 and 55.1 deg at -40 C, 50.0 and
  51.9 deg at 85 C, for 2.6 and 4.2 uV more noise. The switch's larger charge moved the stage's
  offset at tt from -0.21 mV to -0.47 and +0.17 mV, and residue_error at ff_cold read 0.618 and
  0.499 mV (`signoff sim signoff/mdac.toml residue --corner tt,ff_cold`): not kept.
- Margin (2): the output stage at 1.25 and 1.5 times its current (XMno): 1.8 and 2.9 deg more at
  -40 C but 1.0 and 1.3 deg at 85 C, for 0.5 and 0.9 uV, and it moves A3, which sets the cascade
  zero's balance with Cc1: not kept.
- Margin (3): Rf at 3.0, 3.2 and 3.4 um: 52.7, 54.2 and 55.6 deg at -40 C, 49.8, 51.2 and 52.6 deg
  at 85 C, and 146.0, 147.0 and 148.1 uV (VBO on 2.2 pF). Rf's zero, 1/(2 pi Rf Cc2), sits near
  140 MHz at best-case passives with 2.6 um, above the loop's 80 to 115 MHz crossover there, and
  near 118 MHz with 3.2 um. Kept: 3.2 um (0.89 kohm at tt), which leaves margin on both rows. The
  core's area from sign-off is unchanged (26,863 um2).

Result on this circuit, in the CI run of cc93307 (signoff/mdac.toml SIGNOFF PASS): input noise
148.5 uV at tt (kT/C 37.2, sampling connection 118.1 and amplify connection 82.0 uV), model_match
0.056 mV at tt and 0.103 mV at ss_cold, reset phase margin 55.1 deg at ss_bcs (-40 C) and 51.6 deg
there at 85 C, 61.4 to 66.0 deg at the five corners, residue 0.298 mV at ss_bcs. Two figures moved
that no attempt above aimed at: the supply current rose from 0.963 to 1.022 mA, 10 uA of it in the
VBO diode and 45 uA in the output stage, since the diode of two 2 um fingers at 20 uA sets more
output current than the single 2 um diode at 10 uA did (opamp_ol at tt, 903 and 959 uA for the
op-amp and bias, run outside CI); and the doublet tail at ss_hot rose from 0.032 mV (CI run of
a80e984) to 0.041 mV (limit 0.05 mV), almost all of it the 18 kHz cascade-zero term at 0.84 V
(-35 uV). The larger output current lowers A3, which sets that term's balance with Cc1; the
rise was not isolated.

## Op-amp core layout

**The layout script could not draw the right-sized core.** Its finger lists and its grid of six Cc1
slots belonged to the earlier netlist, and `make layout` stopped on the missing units. Fix: new
finger lists, and a floor plan that follows the capacitors' sizes in `cells/ota.sp`. The pair draws
16 fingers of 8.44 um a side (135.04 um, inside LVS's 1 %), because 15 fingers a side have no
common centroid in two rows; every other device draws its own ng. The keeper's tail source
(0.15/120 um) is one 122 um row, drawn on top where it reaches over Cc1's column.

**Reset phase margin 47.8 deg at ff_hot with the rows under Cc1 (limit 50).** The first floor plan
(commit 419d31b) put the rows under Cc1's three units: 25,877 um2, but 286 fF of wiring on N, 112
fF of it to VSS and 175 fF to other nets, most of them in the rows beneath. At the reset phase's
crossover, near 100 MHz, Cc1 joins N to A, so N's capacitance loads A's pole as much as A's own
does. `signoff sim signoff/mdac.toml p1_loop --corner ff_hot` gave 47.8 deg on the extracted core
against 63.3 deg on the schematic. With N's extracted capacitors deleted from the netlist it gave
61.3 deg, and with A's deleted 51.2 deg (a diagnostic outside CI, through a development
configuration whose `extracted` names the edited netlist). Fix (617d91a): Cc1's column over bare
substrate beside the rows, with Ce and Cc2 over the rows instead, which left N at 185 fF and gave
53.6 deg. Then (ad14e01) the rows that share A, N and B were placed side by side: N 174 fF, A 82
fF, B 54 fF, and 54.0 deg.

**The output's steps reached the keeper's nets.** With Cc2 over the output stage, the trunks of E,
E1, SE and VBP ran under Cc2's bottom plate, which is OUT: 3.4 to 4.8 fF from OUT to each, so every
output step kicked the keeper's integrating node E. Fix (ad14e01): those trunks run beside Cc2,
under Ce alone, whose bottom plate is the replica diode's node XR.

The table below gives the core at commit f5afdab, whose figures are those of ad14e01. Sign-off is
`signoff run signoff/ota.toml` (SIGNOFF PASS: no DRC violation in the kit's deck with rows and
Metal1 to Metal4 wiring under Ce and Cc2, 30 devices and 9 ports matched, the plate-swap fault
caught by LVS). The margins come from `signoff sim signoff/mdac.toml p1_loop --corner C`,
extracted, and from the same command with `--schematic`.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| opamp_ol.dc_gain_db, extracted | 97.93 | 100.03 | 94.69 | 100.55 | 94.85 |
| p1_loop.p1_pm_deg, extracted | 60.6 | 69.2 | 59.7 | 57.9 | 54.0 |
| p1_loop.p1_pm_deg, schematic | 69.2 | 76.5 | 67.2 | 67.4 | 63.3 |

The area (ota.area_um2) is 25,877 um2 against the goal of 30,000 um2, and the wiring
(ota.wiring_fF) 934 fF. The picture `doc/ota_layout.png` is `$PYTHON_EXE tools/layout_png.py
build/layout/ota.gds doc/ota_layout.png` on the GDS of 3724c21; its default width is now 500 px,
since the taller core gave 143 kB at 700 px, over the tool's 100 kB. At the crossing ff, 85 C, 1.08
V (`--at vdd=1.08`) the extracted margin is 49.8 deg against 58.3 deg on the schematic. By the same
diagnostic, N's capacitance to VSS (115 fF, almost all of it Cc1's bottom plate over the substrate)
costs 4.3 deg there, N's other wiring 2.2 deg, and A's wiring to VSS and S 2.0 deg.

**OUT, A and R still coupled onto the keeper's nodes (commit 43b237e).** The extracted core held
1.66 fF from OUT onto E1, the keeper's mirror node at about 1 nA, and 0.53 fF onto E. The keeper's
load row and its Metal3 buses sat under the upper edge of Cc2, whose bottom plate is OUT, with 17
um2 of E1's bus beneath the plate. A held 2.33 fF onto E and R 1.06 fF. In both cases a top plate
on TopMetal1 faced Ce's top plate (E), Cc1's at 2.6 um over 42 um and Cc2's at 5.6 um. The kit's
extraction couples facing sidewalls up to 8 um apart (its side halo), and TopMetal1's sidewall is
the thickest. Fix (c86a685): Cc2 keeps its place over the output stage from out_n's lower edge,
and the keeper's rows start 3 um above its top, with XMpk's row first, so that C21's trunk ends
below the load row. The load row now faces E1's drain towards E1's trunk, so that E1's bus crosses
only the VBP, E and XR trunks. Cc1's column moves 5.9 um left, and its top plates keep 8.5 um
from Ce's. The core grows from 25,334 to 27,079 um2 (goal 30,000 um2).

The table below lists every extracted coupling from a signal net onto E, E1 and SE above 0.05 fF,
from `signoff extract signoff/ota.toml ota` at each commit (`grep Cw build/extracted/ota.spice`).
A and N are the sums of all extracted capacitors on the net.

| Coupling | 43b237e | c86a685 | Target |
|---|---|---|---|
| OUT onto E1 | 1.661 fF | 0.017 fF | 0.1 fF |
| OUT onto E | 0.535 fF | 0.082 fF | 0.3 fF |
| A onto E | 2.331 fF | none | 0.3 fF |
| R onto E | 1.063 fF | 0.107 fF | 0.3 fF |
| R onto E1 | 0.122 fF | 0.040 fF | 0.1 fF |
| N onto E | 0.285 fF | 0.064 fF | 0.3 fF |
| C21 onto E1 | 0.219 fF | none | 0.1 fF |
| C21 onto E | 0.382 fF | 0.345 fF | 0.3 fF |
| B onto SE | 1.483 fF | 1.483 fF | 0.1 fF |
| N onto SE | 1.316 fF | 1.316 fF | 0.1 fF |
| A, total | 83.5 fF | 82.7 fF | |
| N, total | 177.7 fF | 176.3 fF | |

`signoff run signoff/ota.toml --only drc,lvs,pex,goals` passes on c86a685. The stage benches were
not run on it. Three couplings still miss. B and N reach SE through the keeper pair's own gates.
SE is the pair's n-well, since the bulk is tied to the source. Diagnostics on a copy of the GDS,
extracted with Magic outside CI, took 0.20 fF off B by erasing B's trunk over the pair's row, and
0.75 fF off B and 0.58 fF off N by erasing the top gate heads. The rest is the gate poly over the
well, which routing does not change. Dropping the bottom gate contacts (`botc 0`) broke the kit's
pSD rules in the keeper rows. For C21 onto E, 0.24 fF is XMx's own gate heads and gate poly beside
its drain strip. With the gate strap erased the routing's share was 0.106 fF. A VSS shield on
Metal5 over C21's trunk between Cc2 and Ce took it only to 0.318 fF, and it was not kept.

The core's LEF abstract (`build/layout/ota.lef`) is written by the script after its GDS, through
`write_abstract` in `layout/draw.tcl`. Magic's `lef write -hide` puts every shape under an
obstruction, and the helper adds a TopMetal2 obstruction over each MIM capacitor, so that a
router's grid keeps off the plates. `signoff run signoff/ota.toml` at e6f532f ends SIGNOFF PASS,
with the lef check's 9 pins and no metal outside a PIN or OBS, and the plate-swap fault caught by
LVS. Its dc_gain row reads 95.27, 97.52, 92.25, 97.90 and 92.34 dB at tt, ss_cold, ss_hot,
ff_cold and ff_hot.

## Layout

**Threshold ladder (`layout/ladder.tcl`).** The eight units and a dummy at each end are one row
of the kit's rppd generator (`nx 10`, `bar 0`), all in the same orientation inside one
substrate ring, with current flowing down in every unit. Each unit and dummy carries the same
Metal3 bar over its two heads. One Metal3 riser stands in each of the nine gaps beside the
units, from a unit's lower head to the next unit's upper head. The gap left of the first unit
carries VRLP and the gap right of the last carries VRLN, so every unit has a riser on both sides
and the same contacts. Both ends of each dummy are tied to the ring, and LVS drops the two as
shorted devices. The two 0.5 pF capacitors stand side by side above the row, mirrored about its
centre. Each tap's riser climbs 2.3 um out of the row to a via stack under its own capacitor.
The bottom plates join on Metal5 and meet the ring through one stack at the centre line. VRLP
and VRLN leave the row at its lower edge, the taps above it, and VSS is labelled on the ring.

The script reads the chain, the taps and the sizes from `cells/ladder.sp`, which lost its two 2
fF wire-load estimates. `signoff run signoff/ladder.toml` at e6f532f ends SIGNOFF PASS. It found
no DRC error in the kit's deck, LVS matched, the lef check found 5 pins and no metal outside a PIN
or OBS, the area (ladder.area_um2) is 1,444 um2, and the wiring (ladder.wiring_fF) is 69.6 fF. Of
that, 8.2 fF sits on each tap, from `signoff extract signoff/ladder.toml ladder`. The following
table gives the row tap_error (bench `benches/ladder_tap.sp`, limit 2 mV) at each corner from the
same run.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ladder_tap.tap_err_mv | 0.000130 | 0.000130 | 0.000131 | 0.000130 | 0.000130 |

The row sees neither mismatch nor wire resistance, since the block is extracted for capacitance
only. It checks the drawn ratio and the model's voltage dependence (LVS does not compare
resistor bodies, so a unit drawn to another length would show here), and the matching that the
layout buys shows up only in mismatch samples. The stage's 30 samples ran on the drawn ladder in
the CI run of a80e984: threshold errors at most 13 and 5 mV (limit 60 mV).

**EXTBlock spacing (EXTB.b, 9 errors).** `layout/extblock.py` grew each resistor's EXTBlock by
0.18 um, which left 0.12 um between units that the generator spaces 0.48 um apart, against the
layer's 0.31 um. Fix: the script now fills gaps under 0.31 um, which makes one block over the
row and leaves the core's single resistor as it was.

**The tap row failed for want of a supply.** The sign-off refuses a row whose deck never uses
{vdd}. The ladder has no supply, so the row says so in its reason.

**The TopMetal2 obstruction was not written.** Magic paints nothing on its obstruction layers
while the kit keeps them locked, and gives no message. Fix: `write_abstract` unlocks obsm7 before
painting. It paints after the GDS is written, so the GDS carries no obstruction.

**Capacitor array and comparators, first drawings (not yet in the stage).** First drawings of the
capacitor array and of both comparators pass DRC, LVS and the LEF check alone, but each moves a
stage row, so they wait for their fixes before the stage takes them. Found with `signoff sim
signoff/mdac.toml BENCH` on those drawings:
- The array's SUM couples 1.94 fF to OUT, mostly between the top-plate switch's own SUM and OUT
  strips. The switch shorts it in P1, and in P2 it adds to Cf: the residue's slope fell by
  0.126 % at tt (residue error 0.476 mV at tt, limit 0.55 mV), and with that capacitor deleted
  from a copy of the extracted netlist (a diagnostic outside CI) the slope came back and only an
  offset of +0.39 mV remained. A 0.13 % gain loss would take the mismatch gain error over its
  0.1 % limit. Fix to come: OUT's strips of the switch away from SUM's.
- The array's logic on routing channels loaded its nets with 6 to 30 fF, against 1 to 3 fF
  estimated. dac_connection read 5.42 ns at ss_hot (limit 4 ns); a compact placement brought it
  to 4.46 ns. The four L = 1.15 um fallback inverters cost 0.055 ns a fF at ss_hot and read
  3.19 ns with every wiring capacitor deleted, so the fallback delay needs its sizes revisited
  with the drawn wiring.
- The comparators' StrongARM nodes O1/O2 and X1/X2 carried 14 to 16 fF of trunk wiring. cmp_p's
  decision at 1 mV read 4.41 ns at ss_cold (schematic 2.03 ns, limit 3 ns); with the O and X
  wiring deleted it read 2.46 ns. The core is being redrawn in shared-diffusion rows.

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

**The top-plate dummy was tuned on the typical residue (DR11).** The 2.62 um dummy above nulled
the residue at tt and hid the corners' spread behind a tuned zero. It is now sized by hand from
the switch's charge, with kit values at tt (sg13_lv_nmos: tox 2.24 nm and Lov 29 nm, so
Cox = 15.4 fF/um2 and Cov = 0.45 fF/um a side; VT = 0.56 V at VSB = 0.25 V and beta = 14 mA/V2
for the 6 um switch, from a sweep at VDS = 50 mV outside CI). With VGS - VT = 1.2 - 0.25 - 0.56 =
0.39 V the channel holds Q = W L Cox (VGS - VT) = 6 x 0.13 x 15.4 fF x 0.39 = 4.7 fC, and
Ron = 1/(beta (VGS - VT)) = 180 ohm. Below turn-on (P1E from 0.81 V down) the SUM-side overlap
puts Cov W (VT + VSUM) = 2.2 fC on SUM. Above it the channel charge and both overlaps' share,
2 Cov W (VGS - VT) = 2.1 fC, divide between the two ends while P1E falls (0.1 to 0.16 ns). At
that speed the 3 pF array is a short, so the SUM side is the two sampling switches in parallel
with the 50-ohm source, R_S = 175 ohm, and the OUT side the output stage, R_O = 120 ohm. For a
channel that closes linearly, SUM takes

    f = 1/2 - (R_S - R_O) / (2 (R_S + R_O)) x (1 - ln(1 + a)/a),   a = (R_S + R_O)/Ron = 1.6

that is f = 0.46, and 2.2 + 0.46 x 6.8 = 5.3 fC in all. The dummy, both ends on SUM and its gate
swinging all of VDD, takes L Cox (VGS - VT) + 2 Cov VDD = 1.87 fC per um of width, so W = 2.85 um.
Every term scales with VGS - VT or with VDD, so the ratio barely moves over the corners. The
residue bench now prints the stage's offset (offset_mv: the signed error at VIN = VCM,
interpolated between the points at 0.528 and 0.552 V, both D = 0). With the half-size dummy (3.0 um, f = 0.5) it
read -0.41 mV at tt (err_max_mv 0.47 mV); at 2.85 um it reads -0.23 mV, with the corners in the
table below. The slope, -1.2 mV per um, is the one recorded before. The estimate leaves about
-0.2 mV at tt unexplained: the null at 2.62 um would need f = 0.35. Its cause was not found.

The residue bench at every corner with the 2.85 um dummy (`signoff sim signoff/mdac.toml residue
--corner C`, at 0bb3409, op-amp core extracted) reads:

| Figure (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| err_max_mv, residue_error (<= 0.55) | 0.289 | 0.256 | 0.256 | 0.350 | 0.327 |
| offset_mv | -0.229 | -0.189 | -0.160 | -0.277 | -0.277 |

The tt run repeated at 17ebba4, where the offset is interpolated at VCM, reads the same.

**STROBE waited for the P1E lead chain (DR24).** STROBE came from ZP, after the two L = 0.6 um
stages that make P1E lead P1, although the comparators' NMOS track switches open when P1E falls.
Their PMOS switches opened on P1EB, which comes from the same chain so that the top-plate dummy
turns on late. The strobe thus came 0.65 to 0.81 ns after P1E at the slow corners, all of it
latency. X1B's rising edge, which makes P1E fall, also came through an L = 0.6 um PMOS. Fix:
STROBE is one inverter on P1E, and it drives the comparators' PMOS track switches as well, so
both track switches are open before either tail conducts (cmp_n's tail turns on at a threshold
of STROBE, cmp_p's one inverter later). P1EB drives the dummy alone. X1B's PMOS is now
L = 0.13 um and its NMOS stays at 0.6 um, which keeps P1E off until P2 has fallen, and P1E's
NMOS is 2 um. At ss_hot CLK to P1E fell from 0.96 to 0.44 ns, and P1E to STROBE from 0.72 to
0.11 ns (`signoff sim signoff/mdac.toml phasegen_t --corner ss_hot`, before at 29187f8 and after
at 0bb3409). The phase generator's rows at every corner, at 0bb3409, follow. phasegen_t
also read its edges from cycle 0 before, where the power-up adds crossings, so its printed
nonov21_ns and p2_edge_ns were wrong (-100 ns); it now reads them in cycle 1.

| Figure (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| nonov12_ns (0.5 to 2) | 0.98 | 1.17 | 1.53 | 0.65 | 0.91 |
| p1e_lead_ns (>= 0.3) | 0.60 | 0.73 | 0.89 | 0.41 | 0.53 |
| tdec_ns, dac_connection (<= 4) | 2.42 | 2.70 | 3.59 | 1.66 | 2.32 |
| strobe_lag_ns, P1E to STROBE | 0.07 | 0.11 | 0.11 | 0.04 | 0.05 |
| p1e_edge_ns, P1E 90 to 10 % | 0.11 | 0.16 | 0.17 | 0.08 | 0.10 |

phasegen_t also prints d_wrong, the cycles whose D differs from the one intended. At ss_hot it
reads 1: the point 0.1 mV above the threshold that the bench bisects in separate 58 ns runs
decides low in the twelve-cycle run. The circuit of 29187f8 gives the same (the old bench and
cells run at ss_hot outside CI), so it is the bench's own bisection, the flaw of DR23, and not
this change. It is printed only.

**Non-overlap 0.32 ns and P1E lead 0.33 ns at tt.** Only minimum-length gates between the NOR
feedback points. Fix: one L = 2 um stage and two L = 0.6 um stages: 0.6 to 1.5 ns, lead 0.44 to
0.95 ns over the corners.

**A DAC leg closed for 0.7 ns before the decided one (decoder).** The enable delay chain
(L = 1 um) let the legs close 2.5 ns after P1 fell, before a 3 ns decision. Fix: L = 1.3 um. The
price: 4.06 ns from P2 to a leg at ss_hot against the 4 ns window (dac_connection pending).

**The static operating point failed with NaN (idle decoder, -40 C; whole stage at ss_cold with
mismatch).** The stage's direct Newton operating point returned NaN in the kit's rppd model far
from the solution (replacing the ladder's or Rf's rppd by a plain resistor made one failing case
converge). In the first whole sign-off run 6 of the 30 mc samples stopped there. The first
fix was `rshunt=1e12` and `noopiter` in the sign-off options, a first guess (`.nodeset`) in the
bench fixture, and a chain of operating-point fallbacks in the mc bench. A uic start from the
sample's operating point was tried then and failed at its first step. Fix: the mismatch runs,
like every transient of the whole stage, take no operating point and start from 0 V with the
supply and bias ramped (DR12, above), so the fallbacks and noopiter went. The sign-off options
keep `rshunt=1e12`, with `itl1=3000` for the benches that still take an operating point (the
AC benches and the block benches). The fixture still carries its `.nodeset`, which no bench that
includes the fixture uses, since each starts with uic. A power-up run that stops runs once
more at a 5 ns step cap (power_up_retries, below).

**Decoder delay 4.06 ns at ss_hot (own row, 4 ns).** A chain at L = 1.15 um met it (1.6 ns) but
at ff_cold closed the VCM leg for 0.2 ns before the decided leg, against the bench's emulation
of a comparator deciding 3 ns after P1 falls. Fix (DR15): the legs close on both comparators'
completion (their DONE outputs), through an arbiter with the delay chain as a fallback to the VCM
leg. The fallback at L = 1.3 um took 4.30 ns at ss_hot; at 1.15 um it takes 3.59 ns, and no early
or wrong leg closed at any corner or crossing (phasegen_t).

**phasegen_t read 0.37 ns at tt.** Its delay figure left out the slow 0.1 mV cycles and the
fallback run. Fix: the maximum over every cycle and the fallback (2.42 ns at tt).

**threshold_edge drove the ideal thresholds, 1.3 to 7 mV from the real ones.** It never reached
the slow decisions. Fix: the thresholds are found in the stage by bisection and the points sit
0.05 mV either side. The row threshold_edge_valid (DONE high 4 ns after CLK falls) then misses at
ss_cold and ss_hot: cmp_p finishes 4.1 to 4.3 ns after CLK falls there. No fallback fired and the
leg still closed within 2.34 ns of P2. A doubled tail, the pair's bulk on its source, a doubled
latch and a larger output stage gave 2.56 to 3.25 ns against 2.65 ns at ss_cold. Pending.

**phasegen_t found no operating point at ss_cold and ff_cold in the CI run of dd5c5bf.** The
bench (phase generator, ladder, comparators and capdac, no op-amp) ran from a DC operating point,
which failed as the whole stage's does (DR12). Fix: every run of the bench starts from 0 V (uic),
and the first cycle settles the logic, the ladder and the hold capacitors. With `signoff sim
signoff/dev_<x>.toml phasegen_t --corner C` (copies of signoff/mdac.toml) after the change:

| Figure (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| nonov12_ns (0.5 to 2) | 0.98 | 1.17 | 1.53 | 0.65 | 0.92 |
| p1e_lead_ns (>= 0.3) | 0.53 | 0.65 | 0.81 | 0.35 | 0.48 |
| tdec_ns, dac_connection (<= 4) | 2.42 | 2.70 | 3.59 | 1.66 | 2.32 |

**A latched fallback grant is bistable in a held P2.** switch_ron's DC solution sat at the
balance point at ff_hot with no leg closed. Reverted: the grant is withdrawn once both
comparators are done.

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

**threshold_edge_valid missed at ss_cold and ss_hot (DR24).** cmp_p finished 4.1 to 4.3 ns
after CLK fell there, and four resizings of the comparators had scaled gm and capacitance
together, which leaves the regeneration time constant where it was. Fix: the strobe one gate
after P1E (above), which moves every decision about 1.1 ns earlier, with no change to the
comparators. cmp_p's slowest completion at the 0.05 mV points is now 3.3 ns (ss_cold) and 2.8 ns
(ss_hot) after CLK falls (edge_done_lo_ns), and no decision is invalid at any corner. Because the
latency went, the regeneration time constant was left alone: shortening it means shorter latch
devices and more latch offset, which only the mismatch bench could clear, and it was not run.

**The threshold-edge points had an uncontrolled overdrive (DR23).** Eight halvings over +-10 mV
left a 78 uV bracket, and the thresholds came from separate 15 us power-ups with another input
history, so the points meant to lie 0.05 mV from a threshold lay 11 to 89 uV from it. Fix: the
bench finds both thresholds in the run of its points. After the 150 us power-up, 24 cycles
bisect them, 12 steps each over +-10 mV, cmp_n and cmp_p in turn. The control block stops the
run 20 ns into each trial's P2, reads the decision and moves that search's level source
(`stop when time`, `alter`, `resume`), so the trials, the search and the points share one power-up
and one history. The bracket is 4.9 uV. The deck reads every trial's level and decision back
and redoes the bisection, and it stops on a trial that was not done, a level that differs, or a
threshold at the end of its range. It prints each threshold (thr_hi_mv, thr_lo_mv), the bracket
(thr_bracket_uv), the overdrive of the closest point to each threshold (overdrive_hi_uv,
overdrive_lo_uv), how many points fell on the wrong side (edge_side_wrong) and each
comparator's slowest completion (edge_done_hi_ns, edge_done_lo_ns). The search costs 24
cycles of the whole stage at RELTOL 1e-5, about 10 s each, where the old bisection's short
power-ups cost about 8 s a run: one run at tt took 176 s before (29187f8, `signoff sim
signoff/mdac.toml threshold_edge --corner tt` on a quiet machine) and 337 s after (c208a5c, the
same command, load about 4). The deck of 29187f8, run alone in ngspice beside it under the same
load, took 157 s. The bench's time thus roughly doubled, so it misses the aim of keeping its
CI time: a search in the run needs 24 cycles of the stage (12 halvings for each threshold), and
the stage's own settling sets the cost of a cycle. A first version held the search's state on
bench capacitors fed by behavioural sources and took as long (360 s), so the cycles set the
cost, not the state. Before, the thresholds read -3.16 and +0.66 mV at tt; the strobe change
moved them to -1.02 and +1.07 mV.

threshold_edge at every corner (`signoff sim signoff/mdac.toml threshold_edge --corner C`, at
c208a5c, op-amp core extracted) reads:

| Figure (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| edge_invalid, threshold_edge_valid (0) | 0 | 0 | 0 | 0 | 0 |
| edge_err_max_mv, threshold_edge_residue (<= 0.55) | 0.265 | 0.233 | 0.246 | 0.311 | 0.303 |
| thr_hi_mv | -1.023 | -0.935 | -0.974 | -1.013 | -1.145 |
| thr_lo_mv | 1.072 | 0.955 | 0.911 | 1.316 | 1.130 |
| overdrive_hi_uv | 50.0 | 50.0 | 50.0 | 50.0 | 50.0 |
| overdrive_lo_uv | 50.0 | 50.0 | 50.0 | 50.0 | 50.0 |
| edge_side_wrong | 0 | 0 | 0 | 0 | 0 |
| edge_done_hi_ns | 1.3 | 2.3 | 2.1 | 0.9 | 0.9 |
| edge_done_lo_ns | 1.6 | 3.3 | 2.8 | 1.0 | 1.2 |
| run time, s | 337 | 342 | 340 | 358 | 319 |

The completion times are read on the deck's 0.1 ns grid.

**cmp_t counted from an ideal strobe (DR25).** cmp_t drove STROBE and the track phases from
ideal sources with 100 ps edges, and read validity 4 ns after its ideal strobe, while the stage
row counts from CLK. Fix: cmp_t takes STROBE and P1E from the phase generator, driven by CLK
through 50 ohms, with the comparators wired as in the stage and the top-plate switch's gate on
P1E. The preceding stage releases VIN 0.5 ns after P1 falls, as in the stage fixture. The
decision delay is read from STROBE at VDD/2 to DONE at VDD/2, validity 4 ns after the CLK source
starts to fall, and the deck prints CLK to STROBE (clk_strobe_ns). The phase generator has its
own supply, so icmp_ua stays the comparators' and the ladder's.

cmp_t at every corner (`signoff sim signoff/mdac.toml cmp_t --corner C`, at 0bb3409) reads:

| Figure (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tdec_hi_ns, cmp_decision_hi (<= 3) | 0.56 | 0.96 | 0.89 | 0.38 | 0.41 |
| tdec_lo_ns, cmp_decision_lo (<= 3) | 0.84 | 2.01 | 1.56 | 0.51 | 0.55 |
| q_invalid, cmp_valid (0) | 0 | 0 | 0 | 0 | 0 |
| vth_hi_err_mv, ladder_tap_hi (<= 2) | 1.00 | 0.92 | 0.90 | 1.11 | 1.09 |
| vth_lo_err_mv, ladder_tap_lo (<= 2) | 0.99 | 0.91 | 0.90 | 1.11 | 1.09 |
| clk_strobe_ns | 0.42 | 0.59 | 0.60 | 0.30 | 0.32 |
| tap_kick_mv | 2.54 | 1.68 | 1.71 | 4.80 | 4.57 |
| tap_settle_trk_ns | 1.81 | 5.50 | 4.90 | 3.42 | 4.04 |

The tap kick grew (1.0 to 2.4 mV before), most likely because the PMOS track switches now close
as STROBE falls, so that the StrongARM's reset reaches the taps rather than the isolated hold
capacitors; no run separated the two. The taps settle
to 0.1 mV within 5.5 ns of TRK rising, against the ladder's 5 ns budget at ss_cold, and are back
long before P1E falls (tap errors above).

The shortest benches of the changed blocks were run again at the crossings, with `signoff sim
signoff/mdac.toml BENCH --corner C --at vdd=V` (ss, -40 C, 1.32 V; ff, 85 C, 1.08 V; ff, -40 C,
1.08 V), at 17ebba4. phasegen_t met its rows (nonov12_ns 0.82, 1.15 and 0.85 ns, p1e_lead_ns
0.49, 0.68 and 0.55 ns, tdec_ns 1.93, 2.90 and 2.15 ns), and so did cmp_t (tdec_lo_ns 0.75,
0.90 and 0.97 ns, q_invalid 0, tap errors 0.91 to 1.11 mV). case2_release found no operating
point at ss, -40 C, 1.32 V (timestep too small in the transient operating point), which it had
found before the strobe change. Fix: it starts from 0 V (uic), as phasegen_t does, and its
comparators track for 49 ns before the first decision. wrong_held then reads 0 at the five
corners and the three crossings (at ccd5db2). The crossings of passives against
transistors (ss_bcs, ff_wcs) were not run again.

## Benches

**`>` and `<` in an ngspice `let` are output and input redirection, `?:` gives wrong results in
`let`, and `e` is a constant.** The residue bench first printed no D and an error of 2.71828 for
every point; the comparator bench counted garbage. Fix: `gt`/`lt`, `if` blocks, no variable
named `e`.

**The plan's bench held VIN 10 ns into P2 (second review, case 2).** Fix: the fixture's VIN
follows a preceding stage: it heads back to 0.25 V at 120 V/us from 0.5 ns after the stage's own
P1 falls.

**CI took 53 minutes (make test 3195 s in the CI run of dd5c5bf).** The 30 mismatch samples
were 17700 of about 21000 core-seconds: each ran 11 decision runs per comparator (the two ends
of +-80 mV and 9 halvings to 0.5 mV), every one its own 15 us power-up at a step capped at 5 ns.
Fix: the mismatch bench bisects both thresholds in lock-step, one run deciding DH in its first
cycle and DL in its second, over +-64 mV to 1 mV (9 runs, not 2 x 11); the stage fixture puts
step corners every 100 ns through the supply ramp and the decks cap the step at 1 us, so the
140 us hold after the ramp takes about 150 steps in place of 2800 (a gain run: 6366 steps,
against 9083 at a 50 ns cap). In `signoff sim signoff/mdac.toml mc --samples 3` the three
samples gave thresholds within the resolution of those before and gain errors within 0.0003 %.
The residue at ss_hot moved by 0.7 uV against the 5 ns cap (`signoff sim signoff/mdac.toml
residue --corner ss_hot`). With these changes `make test` took 1554 s in the CI run of 4c72c22
on a fresh clone, 8 cores.

**The bisection took one halving more than its resolution needs.** The bracket of +-64 mV over
1 mV, 128, came out in floating point as 128.0000000000001, whose log2 rounded up to 8. Fix: steps_for
takes 1e-9 off before rounding up (7 halvings; tests/test_search.py).

**Power-up runs stopped while VDD passed about 0.45 V.** At a 100 ns cap (sample 1 of 3, a
`signoff sim` run), a 20 ns cap (sample 21 of 30, the CI run of 3bc7e58) and a 50 ns cap with
the references ramped (samples 17, 22 and 23, the CI run of f68d8a7), a mismatch decision run
stopped at 3.9 to 4.3 us: "timestep too small", trouble at VREFP, as the phase generator and the
DAC's logic resolved. Each of those runs completes when anything in the numerics changes: sample
17's with trap in place of gear, without rshunt, or with a 5 or 20 ns cap. The cause inside
ngspice's Newton iteration was not found. Ramping the references with the supply (first taken
for the cause, since held at 0.84 V they drive the DAC's PMOS switches on from the source side)
did not remove it. Fix: every power-up deck runs a stopped run once more at a 5 ns cap, the cap
the decks used before without a stop in two whole CI runs, and prints the count as
power_up_retries (mc.py: tran_to).

**The doublet bench put a 0.59 V step on every output level (DR22).** P2 starts with OUT at
VSUM (0.25 V), so the step to 0.24 V is 10 mV and the step to 0.54 V is 0.29 V, yet every
level's slow share was multiplied by 0.59 V. The low levels read up to 59 times too large, and
the reading that ff_hot wants less Cc1 at 0.24 V came from this alone. Fix: each level is scaled
by its own step |VRES - VSUM|, and five levels are swept (0.24, 0.39, 0.54, 0.69, 0.84 V at
D = -1, -1, 0, +1, +1). The fit's orders must still agree on the slow share to 5 % or 1 uV of the
largest step at every level, since 1 uV of a 10 mV step would accept two fits 1e-4 apart.
`tests/test_doublet.py` feeds a loop gain with one known doublet, zero below and above its pole,
through the bench's own functions. The table below gives the tail at each level from
`signoff sim signoff/mdac.toml doublet --corner C` (op-amp core extracted), at tt and ff_hot on
commit b4aa1d6 and at the other corners on ba11d62, whose bench is the same.

| OUT (V) | step (V) | tt (mV) | ss_cold (mV) | ss_hot (mV) | ff_cold (mV) | ff_hot (mV) |
|---------|----------|---------|--------------|-------------|--------------|-------------|
| 0.24    | 0.01     | 0.0004  | 0.0005       | 0.0003      | 0.0008       | 0.0006      |
| 0.39    | 0.14     | 0.0157  | 0.0125       | 0.0095      | 0.0178       | 0.0135      |
| 0.54    | 0.29     | 0.0403  | 0.0301       | 0.0331      | 0.0433       | 0.0409      |
| 0.69    | 0.44     | 0.0651  | 0.0492       | 0.0524      | 0.0727       | 0.0738      |
| 0.84    | 0.59     | 0.0850  | 0.0526       | 0.0335      | 0.1021       | 0.0851      |

The worst level is 0.84 V except at ss_hot, where it is 0.69 V, a level the old sweep lacked.
The cascade-zero term (16 to 37 kHz over the corners) at 0.84 V reads 0.0425, 0.0177, -0.0052,
0.0518 and 0.0590 mV in the table's order. It is positive (zero above its pole) at every level
from 0.39 V up except at ss_hot, 0.84 V, so the corners do not pull its balance apart as the
0.59 V scaling suggested. The rest of each tail comes from the 0.5 to 2.3 MHz modes (DR21).

**The mismatch bench's threshold search took two thirds of a sample.** Each sample ran nine
decision runs (the two ends of +-64 mV and seven halvings to 1 mV), each after its own 15 us
power-up. In `signoff sim signoff/mdac.toml mc --corner ss_cold --samples 3 -j 1` on commit
29187f8 a sample took 54 to 61 s for its gain run and 124 to 132 s for its decision runs. A
decision run took 13.6 s, of which loading and power-up were 6.7 s (a run stopped 10 ns after
the power-up, outside CI), and a 100 ns cycle of the whole stage costs 3.5 to 5.5 s of CPU, so
the cycles weigh about as much as the power-ups. Fix: one run finds both thresholds after one
power-up. Even cycles hold the upper search's level and odd cycles the lower one's, and each
level is set by the decisions of the cycles before it. The bench's behavioural sources hold
DH and DL from 80 to 90 ns into each cycle on 1 pF nodes, and nothing enters the stage. The
ends are no longer decided, so a threshold in the last 1 mV of either end of the span fails
the sample, as one outside the span does. Before, it read 63.5 mV and failed the 60 mV limit.
The script checks every held level against the bisection that its decisions call for
(`bugle/search.py`, replay), and `tests/test_search.py` runs the search deck in ngspice with
ideal comparators. The same command on commit ba11d62 gave the same thresholds in all three
samples (0.6075, 0.6095 and 0.6285 V, 0.4615, 0.4665 and 0.4675 V) and the same gain errors.
The table below gives the run times, one ngspice run at a time, on a shared 8-core machine.

| run                          | before (29187f8) | after (ba11d62) |
|------------------------------|------------------|-----------------|
| 3 samples, wall              | 561 s            | 416 s           |
| 3 samples, CPU               | 562 s            | 417 s           |
| threshold search, one sample | 124 to 132 s     | 72 to 87 s      |
| runs in the search           | 9                | 1 (14 cycles)   |

The saving is about a quarter of a sample, since the fourteen decision cycles remain and cost
about as much as the power-ups saved.

**CI took 169 core-minutes (the CI run of c761d9f, target 150).** The wall time was 28 min 39 s on
8 cores, but a two-core machine needs the CPU time under 150 minutes to finish within CI's two
hours. By bench, from the run folders' times: mismatch 58, threshold_edge 26 (twice its earlier
time, since its search now runs in the stage with its points, DR23), residue 21, cmp_t 16, model
16, phasegen_t 12 core-minutes. Tried outside CI and not kept: reltol 1e-4 in the mismatch gain
run (`signoff sim signoff/mdac.toml mc --corner ss_cold --samples 4`) moved a sample's gain error
by 0.013 %, more than a tenth of the 0.1 % limit; a 20 or 50 ps step cap in cmp_t's long run
(its deck run alone at tt) changed q_invalid from 0 to 6, so its figures depend on the 10 ps
cap; a 2 mV threshold resolution in the mismatch search saves about 5 core-minutes only.
Fixed below.

**Where a cycle's time went, and gear's error at reltol 1e-5.** In a gain run of the mismatch
bench (sample 1 at ss_cold, on commit afdd3a8, its deck run alone) the power-up and 500 us hold
took 11 s and the five cycles at reltol 1e-5 41 s; 3900 of the last four cycles' 4500 steps fell
within 5 ns after a clock edge, where the logic, latches and switches move. KLU in place of Sparse
saved 2 % (two samples). The gain run was repeated with other integration settings:

| setting (reltol 1e-5 unless given)  | steps | CPU, s | gain errors, %    |
|-------------------------------------|-------|--------|-------------------|
| gear (the setting until now)        | 9033  | 55     | 0.0171, 0.0241    |
| gear, reltol 3e-6                   | 12467 | 68     | 0.0193, 0.0228    |
| gear, trtol 1                       | 15158 | 76     | 0.0204, 0.0218    |
| trapezoidal                         | 6967  | 43     | 0.0206, 0.0191    |
| trapezoidal, xmu 0.4                | 6940  | 39     | 0.0224, 0.0207    |
| gear, reltol 1e-4                   | 4646  | 32     | 0.0008, 0.0192    |

Gear's second-order formula damps the op-amp's settling tail, and at reltol 1e-5 it left the
residue up to 24 uV short of the finer runs. The trapezoidal rule undamped rang in the capacitor
currents: the residue bench at ff_cold read 0.128 uA of VREFN feed (limit 0.1 uA) for gear's
0.0008 uA; with xmu 0.4 it read 0.0006 uA, and the residue 0.2988 mV for gear's 0.3014 mV, in
187 s of CPU for gear's 239 s. Fix: `method=trap xmu=0.4` in the sign-off options for every
bench. The CI run of 359fffa moved single mismatch samples' gain error by up to 0.0097 % against
the CI run of c761d9f; sample 16's gain run, rerun alone from that run's folder, read 0.0221 % at
reltol 1e-5 and 0.0222 % at 3e-6 with the new setting, and 0.0124, 0.0159 and 0.0184 % under
gear at 1e-5, 3e-6 and 1e-6: the old figure was the unconverged one. The transistor residue at
0.84 V now reads 19 uV higher at tt, and the model's match grew from 0.093 to 0.112 mV there (the
model's parameters did not move): the model's gain stands about 130 ppm under the stage's, which
the margin to 0.2 mV carries. Two more cuts: the mismatch search finds each threshold to 2 mV,
a thirtieth of the limit, in six decisions, not seven; and the model bench starts its
whole-stage run and its comparator run, its two longest, beside its other runs, which halves the
input-noise fault's time at the end of CI. Result, the CI run of 359fffa: 20 min 26 s and
140 core-minutes (target 30 minutes and 150), make test 1214 s, of which the stage's rows 994 s
and its faults 201 s.

**The drawn ladder in the stage.** With the ladder extracted (the CI run of a80e984) the stage's
figures moved by under 2 uV of residue and 0.1 ps of timing, and CI took 23 min 36 s and 144
core-minutes, with other jobs on the machine. The mismatch samples drew afresh: the extracted
ladder lists its units in another order, with its two dummies, so every sample's devices take
other random values. The worst gain error of 30 reads 0.0576 % (0.0663 % before) and the worst
threshold errors 13 and 5 mV (15 and 7 mV), a new draw of the same distribution rather than a
change of the design.

**CI time has no margin (open).** Five fresh-clone CI runs read 140 (359fffa), 145 (5459a06), 144
(a80e984), 147 (b10de13) and 154 (6e0292a) core-minutes, the last with no other job on the machine
and 22 min 32 s of wall time. The spread is the machine's, not the benches': values.csv is identical
between the first two and among the last three, which simulate the drawn ladder. The 150 core-minute
aim needs a further cut of about 15 core-minutes to hold in every run; threshold_edge (24 to 30
core-minutes, 32 cycles at reltol 1e-5 a corner) and the mismatch bench's search (12 cycles a
sample) are the largest.

## Model

Figures in this section come from `signoff sim signoff/mdac.toml model --corner C` on the
extracted op-amp core, from two runs of the residue deck outside CI with its held inputs changed
(falling order, and VIN held at 0.84 V), and from runs of benches/model/offset.sp outside CI with
VIN and D changed (0.39 V with D = -1, 0.835 V with D = +1, three cycles), each on the tt and
ss_cold netlists of the model bench's run folder.

**ngspice's integrated noise totals were 10 to 15 mV (noise runs of the model bench, tt).** The
kit's compiled device models give per-device integrated totals of up to 7.7e4 V^2 while their
spectral densities are a few nV/rtHz, and `onoise_total` sums those totals. Fix: the noise decks
write every device's density to a binary raw file, and the model bench integrates the densities
itself (`bugle/raw.py`; `tests/test_model.py` checks kT/C of an RC network to 1 %).

**The feedback factor came out as 0.043 (first model run at tt, match 0.19 mV).** It was taken
as |T(10 Hz)| / A, but the N keeper's slow loop lowers the op-amp's gain below a few kHz, so the
loop gain at 10 Hz is 27 dB under beta A. With beta 23 times too small, the Vd(OUT) term of the
model grew by the same factor. Fix: beta = Cf / C(SUM) from the array's own AC run (0.497).
The op-amp's input capacitance is left out, which moves the Vd term by well under 0.1 uV.

**The amplify blocks' zero-step offset is 0.10 mV above the whole stage's (tt).** With VIN =
0.245 V and D = -1 driven, the op-amp, array and phase generator end the amplify phase at
VSUM + 0.111 mV; the whole stage, comparators included, ends at 0.24 V + 0.011 mV. The
comparators' kickback on VIN while P1E falls is the likely cause, and was not isolated. The
model takes the blocks' figure, as DR9 asks, and the difference stays in the match.

**The whole stage remembers the previous cycles, and the model does not.** With VIN held at
0.84 V, the residue error is 0.124 mV in the first cycle after the power-up (settle bench),
0.281 mV in the second and 0.314 mV after 26 cycles; the residue bench's rising order gives
0.254 mV at 0.84 V and a falling order 0.281 mV. The amplify blocks alone show the same jump
(0.14 mV in the first cycle, 0.36 mV in the second, at 0.83 V). A linear memory term taken from
that run predicted 0.28 mV where the stage shows 0.11 mV after a fall from 0.67 to 0.42 V, so it
was not kept. The model's slow term is the AC fit's single-step share (0.085 mV at 0.84 V, tt),
and the memory is what is left of model_match: 0.10 mV at tt and 0.19 mV at ss_cold, where the
stage's error rises above 0.55 V of output.

**The noise estimate's terms.** kT/(Cs + Cf) is 37 uV at tt. The op-amp's and bias block's
share of the sampled voltage SUM - BS in the sampling connection is 118 uV, 113 uV of it above
10 MHz and 81 uV above 100 MHz, around the reset loop's crossover near 110 MHz. Every device's
noise on the next stage's capacitor in the amplify connection is 164 uV, 82 uV at the input, and
30 uV of that lies below 10 kHz (the pair's flicker noise and the gate currents into SUM, which
has no DC path in P2). The sum is 148.5 uV against 150 uV (model bench at tt, entry Sampling phase
of section Op-amp and bias). The P1 term is integrated to 20 GHz, which leaves the top-plate switch's own turn-off
bandwidth out and is the pessimistic side of the estimate.

**The logic bench exited with an AttributeError in the CI run of 4708fec.** Its module
docstring was taken out in a clean-up while argparse still read its description from it, and
the testbench test that feeds a garbled vector file passed because that run failed too, for the
wrong reason. Fix: a plain description; the test now also requires the vector file's name in
the error and no traceback.

**CI took 35.5 minutes once the model joined (make test 2134 s in the CI run of 4708fec).** The
model bench runs for 10 minutes at tt under CI's load, 2 minutes of it in the comparator bench's
later cycles, which the model does not need, and the planted sampling-unit fault runs the whole
bench again. Fix: the comparator bench stops after its thresholds when the model bench sets
thr_only. make test took 1927 s in the CI run of 46448d7.

**Icarus 13 gave $isunknown = 1 for known variables (logic testbench draft).** Inside an
automatic task, `$isunknown({h, l})` returned 1 for fully known values, so every vector line
read as garbled. Fix: the testbench tests `(^{h, l}) === 1'bx`, which is X exactly when a bit
is.

**ngspice's cutout changes the current plot (settle bench, datasheet's step plot).** `cutout`
makes its cut copy the current plot, so the settle bench's own measures, had they come after
it, would have read the 100 ns window instead of the 40 us hold. Fix: the cut and its `wrdata`
are the last lines of the control section.

## Crossings of the specification's ranges

Each block's shortest bench was run once outside CI at the crossings that the specification's
ranges allow. The op-amp rows ran on the extracted core with `signoff sim signoff/dev_x.toml BENCH
--corner C [--at vdd=V]`, where dev_x is `signoff/mdac.toml` with two more corners: ss_bcs (ss,
1.08 V, -40 C, best-case resistors and capacitors) and ff_wcs (ff, 1.32 V, 85 C, worst-case). The
other blocks ran on their schematics the same way. Every figure below met its row then. On the
resized, drawn core the reset loop missed at ss_bcs, which is now a corner of the stage's
configuration with a row of its own (entry Sampling phase, section Op-amp and bias).

The table below was made on the op-amp before it was resized (DR26). On the resized, drawn core
(commit c761d9f) the op-amp benches were run again at the three voltage-temperature crossings
with `signoff sim signoff/mdac.toml BENCH --corner C --at vdd=V`, and every row was met:

| Bench, figure (limit) | ss, -40 C, 1.32 V | ff, 85 C, 1.08 V | ff, -40 C, 1.08 V |
|---|---|---|---|
| opamp_ol, dc_gain_db (>= 75) | 99.2 | 91.4 | 96.8 |
| opamp_ol, vd_span_uv (<= 60) | 6.6 | 16.8 | 8.9 |
| p1_loop, p1_pm_deg (>= 50) | 72.1 | 53.1 | 57.9 |
| loop, pm_deg (>= 50) | 88.7 | 76.9 | 79.6 |
| startup, t_ready_us (<= 1000) | 59.3 | 52.3 | 41.5 |

The comparator and phase-generator benches were run again at the same crossings after the strobe
change and met their rows (section Comparators and ladder). With p1_loop taking the worst of
three VIN and the circuit of the entry Sampling phase, p1_loop gave 56.2 deg at ff, 85 C, 1.08 V,
59.3 deg at ff, -40 C, 1.08 V and 71.5 deg at ss, -40 C, 1.32 V (`signoff sim signoff/mdac.toml
p1_loop --corner C --at vdd=V`), and 72.1 and 71.7 deg at ff, 1.32 V, 85 and -40 C with
worst-case passives (the deck run by hand). The other benches were not run again at ff_wcs.

| Bench, figure (limit) | ss, -40 C, 1.32 V | ff, 85 C, 1.08 V | ff, -40 C, 1.08 V | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| opamp_ol, dc_gain_db (>= 75) | 104.9 | 93.9 | 102.7 | 103.9 | 94.6 |
| opamp_ol, vd_span_uv (<= 60) | 3.5 | 13.1 | 4.6 | 4.0 | 11.6 |
| p1_loop, p1_pm_deg (>= 50) | 63.0 | 55.5 | 59.2 | 65.5 | 65.8 |
| loop, pm_deg (>= 50) | 99.8 | 83.2 | 90.2 | 89.8 | 92.1 |
| startup, t_ready_us (<= 1000) | 127.4 | 72.7 | 84.7 | 99.0 | 86.8 |
| phasegen_t, tdec_ns (<= 4) | 1.93 | 2.90 | 2.15 | 2.70 | 2.32 |
| phasegen_t, nonov12_ns (0.5 to 2) | 0.82 | 1.15 | 0.85 | 1.17 | 0.91 |
| phasegen_t, p1e_lead_ns (>= 0.3) | 0.44 | 0.63 | 0.49 | 0.65 | 0.48 |
| case2_release, wrong_held (0) | 0 | 0 | 0 | 0 | 0 |
| cmp_t, tdec_lo_ns (<= 3) | 0.74 | 0.89 | 0.96 | 2.07 | 0.55 |
| cmp_t, q_invalid (0) | 0 | 0 | 0 | 0 | 0 |

cmp_t met its other rows at every crossing (tap errors 0.90 to 1.11 mV), and switch_ron too
(worst ron_vin 757 ohm and ron_cf 233 ohm at ss_bcs). The phasegen_t and switch_ron runs were
made before the comparators' latches were cleared in P1 and the load cascodes were added. Neither
bench sees the op-amp, and the latch change leaves the decision path as it was; phasegen_t was run
again at ss_hot on the final circuit and met its rows.

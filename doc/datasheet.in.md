<!--
------------------------------------------------------------------------------------------
datasheet.in.md
Datasheet template, filled by tools/datasheet.py
------------------------------------------------------------------------------------------
-->
# bugle-mdac: 1.5-bit residue stage on IHP SG13G2

Figures in this datasheet come from <!-- run -->, unless a sentence names another source.

## 1. Description

bugle-mdac is a single-ended 1.5-bit residue stage (multiplying DAC) for a 10-bit, 10 MS/s
pipeline ADC in the column-group readout of an image sensor. While CLK is high (P1) it samples
VIN on Cs and Cf, 1.5 pF each. As P1 ends, two StrongARM comparators at VCM - 75 mV and
VCM + 75 mV decide D = -1, 0 or +1. While CLK is low (P2) a flip-around capacitor array and an
op-amp amplify the residue

    VRES - VCM = 2 (VIN - VCM) - D VREF        (VCM = 0.54 V, VREF = 0.3 V)

The op-amp has three stages with cascade-zero compensation. A cascoded op-amp runs out of swing
with the core supply at 1.08 V, so the gain that 10-bit accuracy needs comes from a third stage
instead. The compensation current of Cc1 is fed back through the second stage's cascode node, and
the left-half-plane zero it makes cancels the second stage's pole.

The stage is hand-written SPICE of the kit's sg13_lv devices, cap_cmim capacitors and rppd
resistors. The op-amp core and the threshold ladder are drawn in Magic and run extracted in every
testbench that holds them, and the other blocks run as schematics with estimated wire loads.

## 2. Block diagram and ports

The stage contains seven blocks, each a SPICE subcircuit of its own.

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

The blocks are listed below.

| Block | Contents |
|---|---|
| ota | PMOS-input pair with mirror load, second stage split into a compensation branch and a gain branch under NMOS cascodes, NMOS common-source output stage, Cc1 from the first stage's output to the compensation branch, Cc2 with the nulling resistor Rf across the output stage, and a slow keeper loop that holds the two branches together |
| bias | four bias lines (VBP, VBPC, VBO, VBNC) mirrored from IBIAS; VBO held by a MIM capacitor |
| capdac | Cs and Cf as four 375 fF units each, bottom-plate CMOS switches, the top-plate switch with its dummy, the three-level DAC and the arbiter that closes a DAC leg on the comparators' completion |
| cmp_n, cmp_p | StrongARM comparators for the upper and lower threshold, each tracking VIN on capacitors during P1E and deciding on the held value |
| ladder | rppd ladder 3:2:3 between VRLP and VRLN, with decoupled taps VTH_HI and VTH_LO |
| phasegen | non-overlapping phases P1, P1E, P2 and the comparators' STROBE from CLK, in static gates |

The pins of the stage are listed below with the levels that the testbench applies. Every input
except IBIAS is driven through 50 ohms, and VRES is loaded by the testbench's stand-in for the
next stage's Cs + Cf (3 pF through CMOS switches, sampled in P2 and parked at VCM in P1, with its
top plate on a 0.25 V source).

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | input | 0.24 to 0.84 V | stage input, sampled in P1 |
| VRES | output | 0.24 to 0.84 V | residue, valid at the end of P2 |
| VREFP | input | 0.84 V | DAC level for D = +1 (VCM + VREF) |
| VCM | input | 0.54 V | DAC level for D = 0 |
| VREFN | input | 0.24 V | DAC level for D = -1 (VCM - VREF) |
| VRLP | input | 0.84 V | top of the threshold ladder |
| VRLN | input | 0.24 V | bottom of the threshold ladder |
| VSUM | input | 0.25 V | op-amp's non-inverting input, the level of the summing node |
| IBIAS | input | 10 uA into the pin | bias current of the op-amp |
| CLK | input | 0 V to VDD, 10 MHz, 100 ps edges | high for P1 (sample), low for P2 (amplify) |
| DH | output | 0 V or VDD | upper decision, high when VIN is above VCM + 75 mV |
| DL | output | 0 V or VDD | lower decision, high when VIN is above VCM - 75 mV |
| VDD | supply | 1.08 to 1.32 V | core supply |
| VSS | ground | 0 V | ground |

The decision is D = DH + DL - 1. The ladder has pins of its own, so that no block draws DC
current through the DAC's reference feeds.

## 3. Operating conditions

The stage is specified at the five corners below. The slow and fast process corners use the
kit's worst-case and best-case resistor and capacitor models. A sixth corner, ss_bcs, crosses slow
devices with best-case resistors and capacitors: the specification's rows that hold at every
corner are judged there too, and the sampling-phase margin also at 85 C
(reset_phase_margin_bcs).

<!-- table:corners -->

The clock runs at 10 MHz, with P1 for the first 50 ns of each cycle and P2 for the rest. IBIAS
is 10 uA. The references and VSUM are those of the pin table, each from its own 50 ohm source.
The mismatch rows use 30 samples with fixed seeds at ss_cold, with the kit's mismatch libraries
for MOS devices, resistors and capacitors.

The stage testbenches start from 0 V with the supply, references and bias ramped over 10 us, and
hold P1 for 150 us before the measured cycles, because ngspice's operating-point search fails on
the whole stage at several corners. The mismatch testbench's gain run holds P1 for 500 us, since
with mismatch the op-amp's N keeper settles in up to about 400 us (design notes, section Op-amp and
bias); at the nominal corners it is ready in 45 to 74 us (startup row).

## 4. Performance

The table below lists every row of the stage's sign-off configuration, the specification's rows
first and then the project's own. Each figure is the worst at its corner, in the row's unit, and
carries the netlist it came from: E for a bench with the drawn blocks that it holds extracted
(the op-amp core, the threshold ladder; the other blocks as schematics with wire loads), S for schematics alone, M for the Python model, R for the
logic's RTL and L for the routed and extracted logic. The last
column gives the sign-off tool's verdict on the row in the same run.

<!-- table:rows -->

The op-amp core is also signed off alone, in a configuration of its own, with the result below.

<!-- table:core_rows -->

The residue transfer at tt is shown below with the ideal transfer and the two thresholds.

<!-- figure:residue_transfer Residue transfer at tt -->

The residue error over the input range is shown below at every corner that the run holds.

<!-- figure:residue_error Residue error against VIN -->

The loop gain in P2 comes from the doublet testbench at OUT = 0.54 V, with its crossover marked.

<!-- figure:loop_gain Loop gain in the amplify phase at tt -->

The settle testbench holds the largest output step (VIN = 0.84 V, D = +1). The plot shows the
step and, enlarged, the last 10 ns before the instant at which the residue testbench samples.

<!-- figure:settle_step Settling of the largest step at tt -->

The gain error and both threshold errors of the 30 mismatch samples are shown below with their
limits.

<!-- figure:mismatch Mismatch spread at ss_cold -->

## 5. Reference and supply currents

The table gives the current at every reference pin and the supply current, from simulation.
The DAC references and VSUM have no DC path by design, so their figures are the magnitude of the
current left in the last 2 ns of each P2, once the switching charge has settled. The charge that
the DAC draws at each switching event is not included. The ladder's currents are means over
whole cycles, positive into the pin, so VRLN returns what VRLP takes. A pipeline of many stages
or a sensor of many column groups loads its reference buffers with these currents.

<!-- table:currents -->

## 6. Area and layout

The op-amp core (the op-amp with Cc1, Cc2, Rf and the keeper's capacitor) and the threshold
ladder are drawn from the kit's device generators by Magic scripts. The core has a
common-centroid input pair; the ladder has its eight units and two end dummies in one row, with
the two tap capacitors beside it. The sign-off runs the kit's DRC deck in full, which includes
the latch-up rule that every part of an N+ area outside a well lies within 20 um of a substrate
tie (LU.b) and the wide-metal spacing rules (M1.e, M1.f and their kin on Metal2 to TopMetal2).
Both blocks passed them in `signoff run signoff/ota.toml` and `signoff run signoff/ladder.toml`
of the CI run of commit a80e984, which both ended SIGNOFF PASS. The specification also asks
for these two rules to be measured by a script of the project's own. The project keeps no such
script, because it writes no check that its sign-off tool makes, so the kit's deck alone covers
them. Each drawn block's sign-off results are listed below.

<!-- table:area -->

<!-- figure:layout Op-amp core layout -->

![Threshold ladder layout](ladder_layout.png)

*Threshold ladder layout, from the GDS of `layout/ladder.tcl` (tools/layout_png.py).*

The blocks that are not drawn carry estimated wire loads (route length times 0.1 fF/um) in their
schematics. Their area in the table is an estimate: each block's device area (MOS gates with
0.3 um of source and drain per finger, MIM plates, poly resistors) times the ratio that the
drawn core shows between its area and its own device area. That ratio comes from a block whose
capacitors stand over its devices, so it understates a block whose capacitor array has a ring of
dummy units with its switches and logic beside it.

## 7. Model and noise estimate

The Python model describes one stage by the equations below, with x = VIN - VCM and r = Cs/Cf.
Vd(OUT) is the op-amp's differential input that holds OUT, tau the closed loop's time constant,
slow(OUT) the doublet's slow term at the end of P2 as a share of the step, and the offset the
charge that the top-plate switch leaves on SUM, referred to OUT.

    D      = +1 above VCM + VREF/4 + off_hi, -1 below VCM - VREF/4 + off_lo, else 0
    target = VCM + (1 + r) x - r D VREF
    final  = target - (Vd(final) - Vd(VSUM)) / beta
    VRES   = final + (final - VSUM) (slow(final) - exp(-t_amp / tau)) + offset

The pipeline model chains eight such stages and a two-bit flash, with the digital error
correction of section 8. Every stage of it is this stage at the same corner, and each draws its
own input-referred noise from a fixed seed.

The model bench takes every parameter from block runs at the corner it runs at, never from a
file. The op-amp's open-loop bench gives Vd(OUT) over the swing, and the doublet bench's loop
gain at OUT = 0.24, 0.54 and 0.84 V gives tau and, through a rational fit, the slow share. The
array alone in P2 gives Cs, Cf and the capacitance on SUM, and so beta. The comparator bench's
bisection gives the thresholds. The offset comes from the op-amp, array and phase generator
with D driven (VIN = 0.245 V, D = -1), where the ideal residue equals VSUM, so that no step,
gain or settling term enters it. The model is then compared with the whole stage on the
residue testbench's 26 held inputs, which none of these runs uses. The parameters and figures
are listed below.

<!-- table:model -->

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient. It adds three terms in power: kT/(Cs + Cf) of sampling, the op-amp's
share of the voltage across the sampling capacitors in the sampling connection (.noise of
SUM - BS, integrated from 100 Hz to 20 GHz), and the noise of every device on the next stage's
sampling capacitor in the amplify connection, divided by the stage's gain. The op-amp's poly
resistor Rf makes noise in both runs, which the bench checks. Integrating the sampling term to
20 GHz leaves out the top-plate switch's own turn-off bandwidth, so the estimate errs high.

The model is memoryless. The whole stage carries part of each residue into the next cycles, and
that memory is most of what model_match measures. At tt and a held input of 0.84 V, the residue
error is 0.12 mV in the first cycle after a long reset (settle testbench) and 0.28 mV in the
second (residue testbench with VIN held, run outside CI); the design notes give these runs. The
model's slow share is the loop's single-step figure.

Records too long for CI (a 65536-sample spectrum and a code-density linearity test over every
code) are made by `make model` and listed in the Model records document.

<!-- figure:model_spectrum Output spectrum of a 10-bit pipeline of repeated stages, model, tt -->

## 8. Digital error correction

The pipeline's 1.5-bit digital error correction (module dec) takes the decisions of eight stages
and a two-bit flash and forms the 10-bit output word with one bit of overlap per stage:

    word = sum over k = 1 ... 8 of (D_k + 1) 2^(9 - k) + flash

Each stage gives D_k on two lines, as the stage's own DH and DL: 11 is +1, 01 is 0 and 00 is -1.
The code 10 counts as 0, as the stage's DAC decoder takes it. Odd and even stages sample on
opposite clock phases, so the even stages are taken on the falling edge. The word of sample n
leaves at rising edge n + 5. The module's ports are listed below.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | pipeline clock |
| rst_n | input | 1 | asynchronous reset, active low |
| dh | input | 8 | DH of stages 1 to 8 (bit k - 1 for stage k) |
| dl | input | 8 | DL of stages 1 to 8 |
| flash | input | 2 | code of the two-bit flash |
| word | output | 10 | corrected output word |
| valid | output | 1 | asserted from the fifth rising edge after reset |

The self-checking testbench drives the module with the model's stage decisions and compares
every word with the model's own correction: a coherent sine, a ramp past both ends of the range
and random inputs, 4608 words, from stages with comparator offsets inside the redundancy, a
Cs/Cf error and the code 10 on some stages. The reset test in Icarus starts with every input
unknown, holds reset with the clock running, and counts every output bit that is X or Z from
then on. The module goes through the kit's stock OpenROAD flow at 10 MHz with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and a 5 % derate, and its routed slack and
route violations are rows of section 4 (tag R for the RTL, L for the routed and extracted
logic). A planted fault, one stage's alignment delay one register too long, fails the
self-checking bench.

## 9. Design review

The findings of the design review (DR1 to DR29) and the two cases of the second review are
listed below with their severity, their fix and the testbench and run that cover them, as the
Design review table gives them. "CI" there is the run named at the top of this datasheet's
source tables, and the project's own rows in section 4 name the finding that each covers.

<!-- table:review -->

## 10. Unmet rows

The items that were still unmet when this datasheet was generated are listed below, each with
its reason as the project's pending list gives it. Figures quoted in a reason name the run they
came from, which can be older than the run of this datasheet.

<!-- table:unmet -->

# Op-amp note (cells/ota.sp, cells/bias.sp)

Three stages, single-ended, 1.08 to 1.32 V. Stage 1: PMOS pair (2 x 100/0.5 um, tail 160 uA)
into an NMOS mirror, output A. Stage 2, split as the second review's case 1 requires: branch 2.1
(NMOS driver gated by A, cascode at VBNC, PMOS load; output N) carries Cc1 from A to N, and
branch 2.2 (the same devices; output B) drives stage 3. A slow local loop (4 nA error pair,
5 pF) holds N on B against mismatch. Stage 3: NMOS common source (40/0.3 um, 430 uA) with a PMOS
source; Cc2 = 1.25 pF in series with Rf (rppd, about 0.9 kohm) from B to OUT. Cc1 = 46 pF, four
cap_cmim units.

## Design equations and hand numbers (tt; the cell's header keeps them)

    fu    = (gm22/gm21) gm1 / (2 pi Cc2)       Ceq = gm1 / (2 pi fu) = Cc2 gm21/gm22
    p1    = 1 / (2 pi r1 Cc1 gm21 r21)         (A, Miller on Cc1 across branch 2.1)
    z_C1  = 1 / (2 pi r21 Cc1)                 (the cascade zero, left half-plane)
    p2    = 1 / (2 pi r22 A3 Cc2)              (B, Miller on Cc2 across stage 3)
    p3    = gm3 / (2 pi CL),  Rf = (1 + CL/Cc2) / gm3  (Rf's zero on p3)

## Figures (DR1, DR6)

Operating point at tt, read by the op-amp's development deck (`@m` parameters, `signoff sim
--schematic` with a development configuration; the deck is not committed): gm1 = 1.23 mS, gm21 = gm22 = 0.95 mS, gm3 = 4.85 mS, tail 160 uA, ota and bias
together 0.78 mA. From opamp_ol at tt (the CI run of d3a22f5 that the README's table names):
fu = 129.7 MHz on the 3.9 pF amplify load, so Ceq = gm1/(2 pi fu) = 1.5 pF (noise budget
>= 1.5 pF); Cc2 = 1.25 pF.

Poles and zeros at tt, from a rational fit (5 poles, 4 zeros, rms log error 1e-5) of the
open-loop response of the op-amp's development AC deck (not committed) from 1 Hz to 20 MHz,
Cc1 = 46 pF, run by hand on 2026-12-24 (ngspice `.pz` returns nothing with the kit's compiled
device models):

| | kHz |
|---|---|
| poles | 1.62 (p1, node A); 32.1 complex, Q 0.62 (p2 with the N-keeper loop); 5536; 850000 |
| zeros | 23.8 complex, Q 0.63 (z_C1 with the N-keeper loop); 5318; 390000 in the right half-plane |

A is the dominant pole. The low doublet is not one clean real pair: the keeper loop's crossover
(tens of kHz) mixes with it, and its spacing moves with A3 over the corners; the settle bench's
doublet_tail row (pending) measures what that leaves. A second doublet near 5.5 MHz (about 4 %
apart) was found by the fit and not yet traced to its cause.

Per corner (opamp_ol, loop, p1_loop): the README's table of results, from the same CI run.

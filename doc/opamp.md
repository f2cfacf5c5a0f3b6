<!--
------------------------------------------------------------------------------------------
opamp.md
Op-amp core: structure, hand equations and figures
------------------------------------------------------------------------------------------
-->
# Op-amp core

## 1. Structure

The op-amp (`cells/ota.sp`) is a single-ended three-stage amplifier with cascade-zero
compensation, biased by `cells/bias.sp` from the 10 uA bench current. The compensation is the
cascade-zero method of "Three-Stage Operational Amplifier with Frequency Compensation Using
Cascade Zero" (Jin, Seo, Kim and Cho, Electronics, 2023), sections 2 and 3.

| Stage | Devices | Output |
|---|---|---|
| 1 | PMOS pair 2 x 200/0.5 um, tail 300 uA, NMOS mirror 36/1 um | A |
| 2.1, compensation | NMOS driver 14/0.5 um gated by A, NMOS cascode 32/0.5 um at VBNC, PMOS load 72/1 um with a PMOS cascode 72/0.5 um at VBPC | N |
| 2.2, gain | The same devices as 2.1 | B |
| 3 | NMOS common source 40/0.3 um, PMOS source 230/0.5 um on its own line VBO | OUT |

Cc1 (six 72 um cap_cmim units, 46 pF) runs from A to N, with its top plate on A. Cc2 (2.9 pF) in
series with Rf (rppd 1/3.3 um) runs from B to OUT. A slow loop (16 nA error pair, 7.3 pF on E)
holds N at B against the branches' mismatch. Its current enters at C21, below the cascode, and
its capacitor returns to a replica diode of the sink, which presets E at power-up.

The bias block makes four lines from diode-connected devices, each held by a MIM capacitor on the
diode's own node: VBP (stage-1 tail, stage-2 loads, keeper), VBPC (load cascodes), VBO (output
source, 29 pF) and VBNC (stage-2 cascodes, with a triode foot that sets the drivers' VDS).

## 2. Hand equations

    fu    = gm1 / (2 pi Cc2)                   Ceq = gm1 / (2 pi fu) = Cc2
    p1    = 1 / (2 pi r1 Cc1 gm21 r21)         (A, Miller on Cc1 across branch 2.1)
    z_C1  = 1 / (2 pi r21 Cc1)                 (the cascade zero, left half-plane)
    p2    = 1 / (2 pi r22 A3 Cc2)              (B, Miller on Cc2 across stage 3)
    p3    = gm3 / (2 pi CL),  Rf = (1 + CL/Cc2) / gm3

The slow term of the pair z_C1, p2 at 48 ns into a 0.59 V step is about
0.59 V |Cc2/Cc1 - 1/A3| / (beta gm1 r2), where r2 is the stage-2 output resistance. The PMOS
cascodes raise r2, gm1 was doubled, and Cc1 and Cc2 are set so that Cc2/Cc1 falls inside the
range of 1/A3 over the corners and the swing.

## 3. Figures

The sign-off run that the README's table names gives the DC gain, phase margins, doublet,
start-up and supply current at every corner, with the core extracted. The core's area is in the
README. The crossings of the specification's ranges are in the design notes.

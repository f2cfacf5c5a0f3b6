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
| 1 | PMOS pair 2 x 135/0.5 um, tail 215 uA, NMOS mirror 24/1 um | A |
| 2.1, compensation | NMOS driver 14/0.5 um gated by A, NMOS cascode 32/0.5 um at VBNC, PMOS load 72/1 um with a PMOS cascode 72/0.5 um at VBPC | N |
| 2.2, gain | The same devices as 2.1 | B |
| 3 | NMOS common source 32/0.13 um, PMOS source 72/0.13 um on its own line VBO | OUT |

Cc1 (three 65 um cap_cmim units, 19.1 pF) runs from A to N, with its top plate on A. Cc2
(1.84 pF) in series with Rf (rppd 1/3.2 um, 0.89 kohm) runs from B to OUT. A slow loop (4 nA error pair,
3.8 pF on E) holds N at B against the branches' mismatch. Its current enters at C21, below the
cascode, and its capacitor returns to a replica diode of the sink, which presets E at power-up.

The bias block makes four lines from diode-connected devices: VBP (stage-1 tail, stage-2 loads,
keeper), VBPC (load cascodes), VBO (output source) and VBNC (stage-2 cascodes, with a triode foot
that sets the drivers' VDS). VBP's and VBO's diodes run at 20 uA. Only VBO carries a capacitor, a
2.2 pF MIM capacitor that keeps its diode's noise out of the sampling band. The other lines settle
within a phase of each step's kick.

## 2. Hand equations

At high frequency Cc1 ties A to N, so node A is loaded by gm21 and stage 1's gain there is
gm1/gm21. With the two stage-2 branches as copies (gm22 = gm21, r22 = r21):

    fu    = gm1 gm22 / (2 pi gm21 Cc2) = gm1 / (2 pi Cc2)
    Ceq   = gm1 / (2 pi fu) = Cc2                (noise capacitance)
    fA    = gm21 / (2 pi C_A)                    (A's pole in the sampling loop)
    z_C1  = 1 / (2 pi r21 Cc1)                   (the cascade zero, left half-plane)
    p2    = 1 / (2 pi r22 A3 Cc2)                (B, Miller on Cc2 across stage 3)
    Cc1   = A3 Cc2 r22 / r21 = A3 Ceq            (z_C1 on p2)
    p3    = gm3 / (2 pi CL),  Rf = (1 + CL/Cc2) / gm3
    zf    = 1 / (2 pi Rf Cc2)                    (Rf's zero, lead near the reset crossover)

The pair's slow term at 48 ns into a step of |VRES - VSUM| is that step times
(z_C1 - p2) / (beta fu) = eps / (beta gm1 r22 A3), with eps the pair's relative spacing. Noise
and speed set Ceq near 1.5 to 2 pF, so Cc1 follows A3. Both output devices are at minimum length,
so A3 is 7 to 9 over the corners and the swing and Cc1 is 19.1 pF with Ceq = 1.84 pF.

In the sampling connection the op-amp drives Cs + Cf through the top-plate switch (about
0.8 kohm), which puts a pole near 55 MHz in the feedback path, below the unity-feedback crossover
of 75 to 165 MHz. Rf is therefore longer than the amplify load alone asks: its zero lies near
100 MHz at typical passives and near 120 MHz at best-case ones, where it restores the margin. A
longer Rf or a wider top-plate switch buys margin at 0.6 to 0.9 uV of sampled noise a degree
(design notes, entry Sampling phase of section Op-amp and bias, runs outside CI).

## 3. Figures

The sign-off run that the README's table names gives the DC gain, phase margins, doublet,
start-up and supply current at every corner, with the core extracted. The core's area is in the
README. The crossings of the specification's ranges are in the design notes.

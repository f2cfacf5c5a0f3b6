plan stage 2: Cc1 from A to the cascode node
* ------------------------------------------------------------------------------------------
* case1_cascode_node.sp
* Stage 2 with Cc1 on the cascode node
* ------------------------------------------------------------------------------------------
* Second review, case 1: the plan's stage 2 (Cc1 from A to the cascode node S), as a linear
* small-signal model with ideal transconductors. The zeros of V(B)/I(A) are what the test reads.
Iin 0 a ac 1
R1 a 0 100k
CA a 0 50f
* stage 2: CS gm2 = 1 mS drain at S, ro 50k; cascode gm 1 mS, ro 50k; load 1 Meg, CB 100f
G2 s 0 a 0 1m
Ro2 s 0 50k
Gc b s 0 s 1m
Roc b s 50k
RB b 0 1Meg
CB b 0 100f
Cc1 a s 1p
.control
pz a 0 b 0 cur pz
print all
.endc
.end

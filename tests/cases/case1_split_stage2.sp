built stage 2: Cc1 closed around its own branch 2.1
* ------------------------------------------------------------------------------------------
* case1_split_stage2.sp
* Stage 2 split into two branches
* ------------------------------------------------------------------------------------------
* Second review, case 1, the structure built: branch 2.1 (gm21, r21) carries Cc1 from A to N;
* branch 2.2 drives B through the cascode. Expected zero: -1/(r21 Cc1) = -5e5 rad/s.
Iin 0 a ac 1
R1 a 0 100k
CA a 0 50f
* branch 2.1: gm21 = 0.5 mS, r21 = 2 Meg, Cc1 from A to N
G21 n 0 a 0 0.5m
R21 n 0 2Meg
CN n 0 20f
Cc1 a n 1p
* branch 2.2: cascoded CS into B
G2 s 0 a 0 1m
Ro2 s 0 50k
Gc b s 0 s 1m
Roc b s 50k
RB b 0 1Meg
CB b 0 100f
.control
pz a 0 b 0 cur pz
print all
.endc
.end

* ------------------------------------------------------------------------------------------
* stage_stub.sp
* Stand-in for the stage fixture, with a breaker
* ------------------------------------------------------------------------------------------
.param tper=100n tbreak=150n

* Probed nodes and feeds
Vdd   vdd   0 1.2
Vrefp vrefp 0 0.84
Vcm   vcm   0 0.54
Vrefn vrefn 0 0.24
Vsum  vsum  0 0.25
Rrefp vrefp 0 1meg
Rcm   vcm   0 1meg
Rrefn vrefn 0 1meg
Rsum  vsum  0 1meg
Rres  vk    vres 1k
Cres  vres  0 1p
Rdh   vdd   dh 1k
Rdhg  dh    0 1k
Rdl   vdd   dl 1k
Rdlg  dl    0 1k
Rqh   vdd   qh 1k
Rqhg  qh    0 1k
Rql   vdd   ql 1k
Rqlg  ql    0 1k

* Breaker
* From tbreak on, a current of fixed size whose sign follows its own node has no solution.
Bbrk brk 0 I={time >= tbreak ? (v(brk) > 0.5 ? 1m : -1m) : v(brk)/1k}

Second review of the plan: cases that held
==========================================

Cases found by a second reading of the plan and the specification. Both held for the plan as
written, and the design was changed at their cause; what was simulated to show each is said
below. No limit was eased. Each case is kept as a row or test of the project's own configuration.

Case 1: no cascade zero from Cc1 on stage 2's own path
------------------------------------------------------

With Cc1 from the first stage's output A landing on stage 2's cascode node (or on its output B),
the path from A to B has one zero only, in the right half-plane at +gm2/Cc1. The planned
left-half-plane zero 1/(R2 Cc1) does not exist, so nothing cancels p2 and the loop has almost no
phase margin at crossover.

Shown by: ``tests/test_review_case1.py``, ngspice pole-zero analysis of linear models of stage 2.
The plan's structure gives a single zero at +1e9 rad/s (= gm2/Cc1 of the model); the built one,
with Cc1 closed around a second NMOS branch gated by A and the original branch driving B, gives
the zero at -1/(r21 Cc1).

Fixed in: the op-amp (stage 2 split into a compensation branch and a gain branch). Kept as rows:
the loop bench's phase margin at every corner, and the settle bench's doublet tail.

Case 2: comparators deciding on a VIN that is no longer held
------------------------------------------------------------

In a pipeline, the preceding stage holds VIN only during its own amplify phase, which ends with
this stage's sampling phase, and starts slewing VIN towards 0.25 V within 0.5 to 2 ns. The
comparators strobe as P1 falls and may take 3 ns, so an input near a threshold can be decided on a
VIN that has already moved, and the residue then leaves the range. The plan's bench held VIN far
into P2 and could not see it.

Shown by: reading the plan. Its bench held VIN until 10 ns into P2, so no row could see the
fault, and its comparators were allowed 3 ns. The own bench ``benches/case2_release.sp`` drives
the upper comparator with VIN 1 mV from a 0.675 V threshold, released 0.5 ns after P1 falls at
60 V/us. The comparators as built decide in 0.3 to 1.7 ns, and there even a copy that tracks the
live VIN decided right (tt and ss_cold, down to 0.2 mV; hand runs with the overdrive edited, not
committed), so the wrong decision was not
reproduced in simulation: it needs a comparator near the plan's 3 ns budget.

Fixed in: the comparators, which now track VIN (and their threshold) on small capacitors during
P1E and decide on the held values; the bench fixture, which releases VIN 0.5 ns after the stage's
own P1 falls and slews it towards 0.25 V, in every stage bench. Kept as rows: every residue,
threshold and mismatch row runs with the released VIN, and the row decision_on_held_vin judges
the comparator on the case itself at every corner.

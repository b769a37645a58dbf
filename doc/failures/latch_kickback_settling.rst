Settling spoiled by the latch's kickback
========================================

The first transfer run at tt gave a settling time of 2.18 µs against the limit of 1 µs, although
the stage-one step itself was inside the 0.1% band (2 mV of a 2 V step) 0.45 µs after its edge.

Cause: the StrongARM latch, whose inputs are VOP and VON, was strobed at every CLK fall. Its
kickback, together with the sample-and-hold opening at the same instant, threw the stage-one
output 6.3 mV off 2.0 µs after the edge, and the settling row counts every excursion up to the
next edge.

Fix: clkgen gates LCLK with CALL, so the latch decides only in calibration periods and sits
precharged in normal operation. It also saves the latch's switching current.

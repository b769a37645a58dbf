Operating point of stage1_loop with the hold path
=================================================

Case
----

With the chopper, the sample-and-hold, the buffers and the StrongARM latch on stage one's
outputs, the loop bench lost its common-mode crossover at tt: the operating point of the AC runs
failed gmin and source stepping and came from ngspice's transient fallback, in which the 1 TH
inductors that break the common-mode loop hold their start-up current, so the common-mode loop
was measured about the wrong point (``signoff sim`` at tt, working tree after 877d93a).

Cause
-----

Two nodes had no DC path. In hold the sample-and-hold's outputs sit only on off switches and the
buffers' gates, and the precharged latch's tail node sits between its off tail device and its
input pair. Which AC run failed moved with the order of the states, as the solver started each
from the last one's solution.

Fix
---

The held charge is 1 GΩ from each hold node to VCMO, a DC level for the operating point that is
invisible above 40 Hz, and the latch stays its 20 fF input capacitance, as before. Every state
then converges without the fallback, and the margins changed by under 1° against the bench with
the hold capacitors on the outputs.

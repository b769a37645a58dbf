Timestep too small in the whole-channel benches
===============================================

The first sign-off run stopped three whole-channel runs with "timestep too small": transfer at
ss and ss_mimtyp (at 1.22 µs and 3.70 µs, trouble at VREFP) and one mismatch sample of channel
(at a CLK edge, trouble at CLK_LV). Other runs of the same decks passed, and a run that failed
failed again when repeated alone, so the stops depend on the circuit's state and not on load.

Cause: not isolated. Each stop came at a switching instant (the excitation drivers at VREFP, or
a CLK edge just as the logic bridge switched), with the solver cutting the step to 1.25e-20 s.

Fix: the transfer and channel decks set ``rshunt=1e12``, 1 TΩ from every node to ground, which
draws about 1 pA at these levels. Both failing runs then passed, with method gear kept.
``method=trap`` and a 2 ns step limit also passed the failing transfer run. An earlier offset of
the channel bench's clock by 0.7 ns from whole microseconds moved one such stop and is kept.

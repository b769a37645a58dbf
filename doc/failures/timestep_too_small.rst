Timestep too small in the whole-channel benches
===============================================

The first two sign-off runs stopped several whole-channel runs with "timestep too small":
transfer at ss and ss_mimtyp (trouble at VREFP, at 0.66 µs to 6.2 µs) and channel at ss and in
mismatch samples (trouble at CLK_LV on a CLK edge). Other runs of the same decks passed, and a
failing run failed again at the same instant when repeated, so the stops were deterministic.

Cause: the switches that rest at nearly zero Vds while they conduct had even finger counts, which
give the kit's hv devices unequal source and drain junction areas. A failing transfer run passed
whole once only the driver's output devices were changed from 6 and 2 fingers to 5 and 3, while
a change of their widths by 0.02 µm moved the stop to 8.7 µs. ``itl4=100``, ``maxord=2``,
``xmu=0.2``, looser ``abstol`` and ``method=trap`` did not help.

Fix: every transmission gate and switch (driver outputs, park, reset, chopper, sample-and-hold,
trim bank, level shifter pull-downs and the clock buffers) now has an odd finger count. With that
change the four channel runs that had stopped (ss and three mismatch samples) ran through, but
two transfer runs at ss_mimtyp still stopped at 6.2 µs and 11.2 µs. They ran through with a
2 ns step limit, which the transfer deck now sets; it doubles the deck's time points. Both decks
also keep ``rshunt=1e12`` (1 TΩ from every node to ground, about 1 pA at these levels), and the
channel bench's clock stays offset by 0.7 ns from whole microseconds. The cause is not isolated,
so a stop in a run not yet tried remains possible.

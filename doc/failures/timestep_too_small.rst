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

Two later sign-off runs (d5992c0 and 15c8c69) stopped the same three runs at the same instants:
transfer at tt with dC = −0.15 pF at 0.675 µs and dC = 0 at 0.328 µs, both in the start-up, and
the channel's mismatch sample 5 at −1 pF at 16.0 µs. The dC = −0.15 pF run stops at 0.675 µs when
it runs alone too, so nothing is left over from the deck's earlier runs. At that instant the
clock generator's second delay is still settling from the supply ramp. After the first failed
step ngspice cut the step eight times over and failed at every size down to 2.5e-21 s. At such
steps the 1 nF at VREFP would need about 1e8 A to move by the tolerance, so the node that ngspice
names is not where the trouble starts.

On a 1 µs copy of that run, each of these ran through: stopping at 0.6745 µs and resuming with
nothing changed, a 1 ns step limit, ``method=trap``, ``reltol=1e-3``, and no ``rshunt``. Every
change of the step sequence moves the stop away, so a single case cannot show a fix, and we have
not found a setting that lowers the rate of stops.

Fix for the transfer bench: its dC now enters through bench capacitors whose bottom plates move
while the drivers are parked, so the five runs of a corner are the same circuit up to 4.5 µs and
take one start-up between them. With the deck committed at 5e80fa4, ``signoff sim`` ran all five
corners through, and the sensitivity on the schematic was 3.330 V/pF at tt, 3.328 at ss_mimtyp and
3.333 at ff_mimtyp. The channel deck is unchanged, and its
mismatch sample 5 at −1 pF still stops at 16.0 µs. Any change to that netlist moves the stops in
all 20 channel runs, including those of rows that are met.

The channel stop behaves the same way. Run alone, sample 5 stops at 16.0007 µs, the start of a
CLK edge, after 90 ns of 10 ns steps in which no node moved by more than 1.3 mV, and before
CLK_LV has left 0 V. Stopping that run at 15.999 µs and resuming it with nothing changed
took it through to 16.2 µs, and so did resuming with ``method=trap``, ``reltol=1e-3`` or
``gmin=1e-10``.

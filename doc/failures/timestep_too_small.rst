Timestep too small in the whole-channel benches
===============================================

Symptom
-------

ngspice stopped some whole-channel runs with "timestep too small". The stops were
deterministic for a given netlist and seed, and every change of the step sequence moved them.
Early runs stopped the transfer bench in its start-up and the channel bench at a CLK edge. The
start-up stops went away once every switch had an odd finger count, the transfer bench got a
2 ns step limit, and its five runs of a corner shared one start-up (the dC is set while the
drivers are parked). The channel stops stayed, always at 16.0007 µs, with the last step of
about 1e-20 s and a "trouble" node that changed from run to run (CLK_LV, the bench's B-sources
Bmovep and Bmovem, or VDDD).

Population
----------

Because one passing run shows nothing, we count stops over a population: the channel deck cut
at 16.6 µs, a −1 pF imbalance, mismatch seeds 101 to 124 at tt and at ss. ``make stoprate``
runs it eight at a time and prints stops per runs, with the seeds that stopped. The counts below
were made with ``benches/stoprate.py`` on copies of the tree.

.. list-table::
   :header-rows: 1

   * - netlist
     - tt
     - ss
   * - as at 50d68b1 (510 unit capacitors, CLK_LV and CMP_LV unloaded)
     - 5 of 24 (103, 104, 105, 111, 112)
     - 0 of 24
   * - trim bank as one cap_cmim per bit, sar_cal's pin capacitance on CLK_LV and CMP_LV
     - 5 of 24 (104, 105, 109, 119, 123)
     - 1 of 24 (112)
   * - the same with d_cosim irreversible=0
     - 5 of 24 (102, 109, 111, 113, 122)
     - not run
   * - the same with d_cosim's output delay at 15 ns, longer than the 10 ns step limit
     - 4 of 24 (104, 105, 109, 119)
     - not run
   * - the same with CLK from a PWL source
     - 0 of 24
     - 0 of 6 (stopped there to free the machine)

Neither setting of d_cosim changed the rate. One single run settled the role of the logic: the
nominal tt run of the present channel, which stopped at 16.0007 µs, stopped at the same instant
again with a copy of sar_cal whose code never changes. The stop has nothing to do with the
first decision, which happens to be registered on that edge.

Cause
-----

16.0007 µs is the fourth rising edge of the bench clock, ``pulse(0 vdd 1.0007u 2n 2n 2.498u
5u)``, and the last step of a stopped run is a few units in the last place of that time. The
PULSE source in ngspice's sources places its breakpoints from ``floor((t − td)/per)``, and in
floating point that quotient can come out just below a whole number, so the source can take
itself to be at the end of the previous period and ask for a breakpoint a rounding error away.
We did not trace it inside ngspice, so this is the likely mechanism, not a proven one. It fits
what was seen: the stop is at one edge only, the last step is about 1e-20 s whatever the
circuit, and it depends on the step history, which is why seeds, netlist changes and the 0.7 ns
clock offset moved it.

Fix
---

The channel and transfer benches drive CLK from a PWL source with every corner written out, so
no breakpoint is derived from a division. With that change alone the population had no stop in
30 runs, among them the five tt seeds that had stopped with the same netlist and a PULSE clock. The loads on CLK_LV and CMP_LV and the
merged trim bank stay, because they model the real circuit and the bank is cheaper to simulate.
The transfer bench's step limit went from 2 ns to 5 ns later (below). ``rshunt``, 1 TΩ from every
node, had been added to both benches for the start-up stops. It drew about 1.3 pA from each sense
input, the size of the pseudo-resistors' own current, so it was taken out of every bench. Without
it the population had no stop (below).

Solver settings
---------------

The same population later judged the solver settings tried for the CI time, on the extracted
core (``make stoprate`` simulates the drawn cells from ``signoff extract``, as the sign-off does).
Gear integration with reltol 1e-3 and the KLU solver stopped 14 of the first 21 tt runs, at
0.68 µs or 8.96 µs with VREFP as the trouble node, so that run was stopped and the setting
dropped. Trapezoidal integration with reltol 1e-4 and KLU gave no stop in 24 runs at tt and none
in 24 at ss, and none again when the same 48 runs went on to the end of the channel deck at
68.6 µs (``benches/stoprate.py --cut 68.6u``, 65 minutes with six runs at a time). The channel
deck carries that setting. The transfer deck does not, because trapezoidal integration stopped
two of its five runs at tt at stage one's reset edges (the CI time notes give the trials).

The model bench once ran its own copy of the transfer set-up, which stopped at tt in the supply
ramp with KLU and a 5 ns step limit ("timestep too small" at VREFN) and kept 2 ns. It now builds
its channel run from the transfer deck itself. The transfer deck ran at 5 ns at all five corners
of CI at 92b5328.

Reduced extraction, no shunt
----------------------------

The benches now simulate the reduced extraction of the core (design notes, section Layout) and
no bench carries ``rshunt``. ``make stoprate`` at 1683a58 over the same population, trapezoidal
integration and KLU as in the channel deck: no stop in 24 runs at tt and none in 24 at ss.

The channel deck then kept trtol at the 1 that ngspice sets for XSPICE devices only through the
supply ramp, and resumes at 3 µs with ``set xtrtol=2``. xtrtol 2 or 3 from the start, and xtrtol 3
after the ramp, stopped runs of the population (the CI time notes give each). The deck as it is
stopped none of the 48 runs, run to its end at 68.6 µs.

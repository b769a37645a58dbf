CI time
=======

``.ci/run`` installs the Python packages, builds sar_cal for d_cosim, runs the unit tests, draws
the core, writes its reduced extraction and then runs ``signoff run signoff/core.toml`` and
``signoff run signoff/cv_readout.toml`` whole. The sign-off takes nearly all of the time, and
within it the channel bench, which runs 20 times (tt, ss, ff, ss_mimtyp, ff_mimtyp and 15
mismatch samples), each a transient of 68.6 µs of the whole circuit. signoff runs eight
simulations at once on the 8-core machine, and starts the channel's runs first. Every deck ends
by printing its ngspice CPU time into its log, and the model, flow and sar commands print their
children's. ``doc/bench_cpu.py`` sums those lines by bench, and CI prints that table and its own
CPU time after the verdicts.

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - time
     - note
   * - first CI run of the project
     - the first commit
     - 2587 s
     - other simulations shared the machine for part of the run
   * - second
     - rshunt in the whole-channel benches
     - 2475 s
     -
   * - third
     - odd finger counts, 2 ns step limit in transfer (d5992c0)
     - 2744 s
     -
   * - fourth
     - documents only after d5992c0 (93c53bf)
     - 2767 s
     - SIGNOFF OPEN, but ``.ci/run`` compared the whole verdict line with the bare verdict and exited 1
   * - fifth
     - the verdict read by its first two words (15c8c69)
     - 2530 s
     - SIGNOFF OPEN, exit 0
   * - sixth
     - transfer runs of a corner share one start-up (5e80fa4)
     - 2422 s
     - SIGNOFF OPEN, exit 0
   * - seventh
     - documents only after 5e80fa4 (868debf)
     - 2680 s
     - SIGNOFF OPEN, exit 0, with the same figures as the sixth

   * - eighth
     - extracted core, full-step calibration, PWL clock (221427f)
     - 3062 s
     - SIGNOFF PASS for core and OPEN for cv_readout, exit 0. Other simulations (one transfer
       deck and the quick crossing benches) shared the machine for part of the run
   * - ninth
     - Cint halves resized for the extracted coupling (5698429)
     - 3380 s
     - SIGNOFF PASS for core and OPEN for cv_readout, exit 0. The four transfer decks of the
       crossings shared the machine for the first 30 minutes
   * - tenth
     - channel deck with trapezoidal integration and KLU, transfer deck with KLU and a 5 ns step
       limit (92b5328)
     - 1886 s
     - SIGNOFF PASS for core and OPEN for cv_readout, exit 0. Two other ngspice runs shared the
       machine for the first 19 minutes
   * - eleventh
     - the model, sar_cal's benches and flow, and the planted faults that go with them (a361073)
     - 2122 s
     - SIGNOFF PASS for both configurations, exit 0, on a machine of its own. The model bench ran
       its two channel transients one after the other (311 to 336 s a corner) after every deck,
       and the driver fault ran the whole model bench again, so the faults took 297 s
   * - twelfth
     - model bench with its two channel transients side by side, and the driver fault's row on
       the model_blocks bench (4cf89c5)
     - 1730 s
     - SIGNOFF PASS for both configurations, exit 0, on a machine of its own. The faults took 43 s
   * - thirteenth
     - documents and an empty pending list after 4cf89c5 (c8567ef)
     - 1666 s
     - SIGNOFF PASS for both configurations, exit 0, on a machine of its own
   * - fourteenth
     - the finished specification (e271687)
     - 2030 s
     - SIGNOFF PASS for both configurations, 241.5 CPU-minutes
   * - fifteenth
     - reduced extraction, no rshunt, the startup, stage1_loop and noise benches as the circuit
       runs, the model on the drawn cells (a4d424b)
     - 913 s
     - SIGNOFF FAIL for cv_readout: flow_figures printed its figures and then stopped on a missing
       import, so the three flow rows had no value. Every other row was met. 110 CPU-minutes
   * - sixteenth
     - the import mended (aa238eb)
     - 1160 s
     - SIGNOFF PASS for both configurations, exit 0, 139.2 CPU-minutes (user 8282.7 s, system
       68.7 s). The same benches took 28 % more CPU than in the fifteenth run
   * - seventeenth
     - the channel deck resumed with xtrtol 2 after the supply ramp, the startup bench ended at
       21 µs (2a0a547)
     - 837 s
     - SIGNOFF PASS for both configurations, exit 0, 97.0 CPU-minutes (user 5767.9 s, system
       51.9 s), on a machine of its own
   * - eighteenth
     - documents, plots and comments after 2a0a547 (cd112e6)
     - 898 s
     - SIGNOFF PASS for both configurations, exit 0, 105.6 CPU-minutes, with the same table of
       figures as the seventeenth run
   * - nineteenth
     - the re-centring, dc_hold with its rows and fault, the headroom row, the hand-drawn wiring
       and the resized stage one (7307557)
     - 2308 s
     - SIGNOFF FAIL for cv_readout only because the pending list still named stage1_headroom,
       which was met; every row and fault passed. 141 CPU-minutes, with eight 20 ms long runs
       and then the crossing benches sharing the machine throughout
   * - twentieth
     - the pending row mended, documents (d1285e5)
     - 825 s
     - SIGNOFF PASS for both configurations, exit 0, 100.3 CPU-minutes (user 5976.6 s, system
       43.0 s), on a machine of its own, with the same figures as the nineteenth run
   * - twenty-first
     - one walk from the peak for the two post scripts' 6 dB ranges (67ff2e5)
     - 851 s
     - SIGNOFF PASS for both configurations, exit 0, 102.7 CPU-minutes (user 6115.5 s, system
       47.3 s), with the same table of figures as the twentieth run
   * - twenty-second
     - one helper for the reset and park windows of dc_hold and the long run (d559568)
     - 859 s
     - SIGNOFF PASS for both configurations, exit 0, 104.6 CPU-minutes (user 6232.3 s, system
       46.0 s), with the same figures as the twentieth run

The twentieth run took 825 s on 8 cores and 100.3 CPU-minutes of user and system time, which on
a 2-core machine is about 50 minutes of simulation. The table gives each bench's CPU from its run
logs, as CI printed it, for the seventeenth and twentieth runs. dc_hold is new, and its 8 runs
take 7.2 CPU-minutes against the 15 it may use. The three runs of dc_hold that its planted fault
repeats at tt, ss and ff are not in the table, and the four faults took 62 s of wall time in all.
The transfer and channel benches are about as fast as before, because the resized charge_amp
comes down to 22 devices in the reduced extraction against 34, which pays for the transfer
deck's open-loop copy of charge_amp. A bench's CPU moves by up to 30 % with the load of the host,
as the sixteenth run showed, and the nineteenth run, with eight long runs beside it, took
141 CPU-minutes for the same benches.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU, seventeenth run (2a0a547)
     - CPU, twentieth run (d1285e5)
   * - channel
     - 20
     - 3348 s
     - 3227 s
   * - transfer
     - 5
     - 1288 s
     - 1310 s
   * - dc_hold
     - 8
     -
     - 431 s
   * - model
     - 3
     - 435 s
     - 392 s
   * - flow
     - 1
     - 226 s
     - 59 s
   * - model_offsets
     - 10
     - 159 s
     - 136 s
   * - startup
     - 3
     - 149 s
     - 122 s
   * - stage1_loop
     - 3
     - 40 s
     - 26 s
   * - model_blocks
     - 1
     - 22 s
     - 20 s
   * - noise
     - 1
     - 17 s
     - 3 s
   * - buffer_loop
     - 3
     - 1 s
     - 1 s
   * - sar
     - 1
     - 0 s
     - 1 s
   * - all benches
     - 59 in the twentieth run
     - 5684 s
     - 5729 s

``make longrun`` is outside CI. Its four 20 ms runs at a corner took 7165 s (ff) and 7586 s (tt)
of CPU at 17ccd37, on a machine shared with CI and the crossing benches, so about two CPU-hours
a corner.

Reduced extraction against signoff's
------------------------------------

The benches simulate the core from its reduced extraction (design notes, section Layout). Both
netlists ran the transfer and noise benches at tt with ``signoff sim``, the reduced one from the
working tree of aa0669c and the full one from a copy of the configuration without ``extracted``,
both with the decks of e271687 (the noise bench's white fold, ``rshunt`` still in the transfer
deck). The CPU times are each run's own, with other simulations on the machine.

.. list-table::
   :header-rows: 1

   * - figure
     - signoff's extraction
     - reduced extraction
   * - MOS instances in charge_amp, cmfb and chopper
     - 380, 19 and 32
     - 34, 11 and 8
   * - sensitivity over ±0.3 pF
     - 3.3142 V/pF
     - 3.3142 V/pF
   * - nonlinearity
     - 0.00461 %FS
     - 0.00476 %FS
   * - settling to 0.1 %
     - 0.651 µs
     - 0.647 µs
   * - stage-one levels at ±0.3 pF
     - 0.8263 to 1.820 V
     - 0.8263 to 1.820 V
   * - excursion from VCMO
     - 0.5006 V
     - 0.5006 V
   * - centre of the wave from VCMO
     - 3.655 mV
     - 3.649 mV
   * - output offset at dC = 0, code 128
     - −0.786 mV (−0.2372 fF)
     - −0.786 mV (−0.2371 fF)
   * - CPU of the transfer run (five dC values)
     - 494 s
     - 245 s
   * - noise estimate at tt and 85 C
     - 105.682 zF/√Hz
     - 105.678 zF/√Hz
   * - stage one's integrated noise at the hold nodes
     - 151.79 µV
     - 151.79 µV
   * - input pair's offset, sigma over 30 mismatch seeds (``stage1_offset``)
     - 0.263 mV (−0.54 to 0.50 mV)
     - 1.47 mV (−3.11 to 2.95 mV)

The offset spread comes out 5.6 times larger on the reduced netlist. The kit draws a finger's
length and width offsets as absolute values, and the input pair's 0.5 µm fingers make the
length term the larger one. The fingers average 100 such draws where the merged device takes
one, so the reduced netlist is conservative there. Stage one's offset is stored in each reset and
chopped away in every reading, so it does not reach the residual offset.

A whole-channel run at tt (``signoff sim ... channel --corner tt --samples 0`` at 1683a58, no
``rshunt``) gave a readout error of 1.8612 %, a residual offset of 0.640 fF, code 192, 49.90 µs of
calibration and 1.9189 mA, against 1.8616 %, 0.642 fF, code 192 and 1.9189 mA on signoff's
extraction at e271687, in 233 s of CPU against about 470 s.

``make stoprate`` on the reduced netlist, the channel deck of 1683a58 without ``rshunt``, over its
population (−1 pF, mismatch seeds 101 to 124, cut at 16.6 µs): no stop in 24 runs at tt and
none in 24 at ss.

Time points of the channel
--------------------------

With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for the whole circuit,
and ``set xtrtol`` sets it back. The settings below were tried over the stop population with
``benches/stoprate.py``, on the reduced netlist, first cut at 16.6 µs as the population is and
then over the whole deck. The time points are the mean over the runs that finished.

.. list-table::
   :header-rows: 1

   * - setting (tree)
     - cut
     - time points at tt / ss
     - stops at tt
     - stops at ss
   * - trtol 1, the deck of 1683a58
     - 16.6 µs
     - 8245 / 8472
     - 0 of 24
     - 0 of 24
   * - ``set xtrtol=2`` from the start (1683a58)
     - 16.6 µs
     - 6786 / 6507
     - 0 of 24
     - 1 of 24 (seed 109 at 0.34 µs, node lclk1 of clkgen)
   * - ``set xtrtol=3`` from the start (1683a58)
     - 16.6 µs
     - 5834 / 5949
     - 1 of 24 (seed 114 at 0.68 µs, VREFP)
     - 1 of 24 (seed 103 at 1.23 µs, VREFP)
   * - trtol 1 to 3 µs, then ``set xtrtol=3`` and ``resume`` (working tree after aa238eb)
     - 68.6 µs
     - not counted
     - 1 of 24 (seed 107 at 18.96 µs)
     - 2 of the 8 that had ended (seeds 110 and 111 at 41.24 and 51.24 µs)
   * - trtol 1 to 3 µs, then ``set xtrtol=2`` and ``resume`` (the deck as it is)
     - 68.6 µs
     - 21906 / 22123
     - 0 of 24
     - 0 of 24

The stops with xtrtol from the start all came in the first 1.3 µs of the supply ramp. xtrtol 3
after the ramp stopped runs later, two of them 0.24 µs after a rising clock edge, where clkgen's
delayed edge ends the reset, and that population was stopped once it had three. ngspice reads
xtrtol again when a stopped transient resumes, so the channel deck stops at 3 µs and resumes
with xtrtol 2. At tt (``signoff sim``, working tree after aa238eb) that took the run from 25209
to 21584 time points, with a readout error of 1.86104 % against 1.86117 %, a residual offset of
0.64002 against 0.64003 fF, and the same code (192), calibration time (49.90 µs) and supply
current (1.919 mA).

Solver and tolerance trials
---------------------------

The channel deck at tt (imbalance 0.6 pF, seed 1, extracted core, working tree after ee137e5) was
rerun by hand with one setting changed at a time, seven runs side by side on the 8-core machine.
Every run that finished gave the same figures to within 0.002 % of readout error (1.86 %, code
192, offset 0.64 fF, 1.92 mA).

.. list-table::
   :header-rows: 1

   * - setting
     - time points
     - seconds
     - outcome
   * - as in CI (gear, reltol 1e-4, SPARSE)
     - 31748
     - 594
     - finished
   * - step limit 20 ns
     - 29422
     - 556
     - finished
   * - trapezoidal integration
     - 24542
     - 433
     - finished
   * - KLU solver
     - 31750
     - 483
     - finished
   * - reltol 1e-3
     - 3042
     - 75
     - stopped at 8.97 µs, "timestep too small" at VREFP
   * - reltol 1e-3 with the KLU solver
     - 17549
     - 283
     - finished

KLU with reltol 1e-3 halves the run, but ``make stoprate`` then stopped 14 of the first 21 runs at
tt (VREFP at 0.68 µs or 8.96 µs), so reltol stays at 1e-4.

A second round ran the channel and transfer benches with ``signoff sim`` at tt and ss, eight at a
time, on the extracted core of 6b533e9. The times are each run's own, with the other seven
sharing the machine as in CI.

.. list-table::
   :header-rows: 1

   * - bench and setting
     - tt
     - ss
     - figures against the project setting
   * - channel, gear and SPARSE (project setting)
     - 545 s
     - 584 s
     - 1.86 % and 10.48 % readout error, offset 0.64 and 3.21 fF, codes 192 and 186
   * - channel, trapezoidal and KLU
     - 377 s
     - 394 s
     - the same to 0.002 % of readout error
   * - channel, trapezoidal with xmu 0.45 and KLU
     - 385 s
     - 388 s
     - the same to 0.01 % of readout error
   * - transfer, gear and SPARSE, 2 ns step limit (project setting)
     - 838 s
     - 868 s
     - 3.3142 and 3.0226 V/pF, INL 0.0046 and 0.0074 %FS, settling 0.650 and 0.647 µs
   * - transfer, gear and KLU, 2 ns
     - 710 s
     - 718 s
     - the same to 0.001 µs of settling and 0.0002 %FS of INL
   * - transfer, trapezoidal and KLU, 2 ns
     - stopped
     - 639 s
     - at tt the runs at −300 and −150 fF stopped at 13.97 µs and 11.24 µs (VREFP), at stage
       one's reset edges; xmu 0.45 stopped at the same instants
   * - transfer, gear and KLU, 5 ns
     - 572 s
     - 594 s
     - the same to 0.001 µs of settling and 0.0005 %FS of INL

KLU also fails the operating point of the AC benches (stage1_loop found no common-mode crossover
at tt, ss and ff, with singular-matrix warnings at the PSP noise nodes of the CMFB pairs), so the
project's [spice] setting keeps gear and SPARSE. The channel deck sets trapezoidal integration with
KLU, and the transfer deck KLU with a 5 ns step limit, each in its own deck. ``make stoprate``
judged the channel setting over the population of the timestep note, 24 mismatch seeds at −1 pF
at tt and at ss: no stop in the 48 runs cut after the first decision, and none in the same 48
run to the end of the deck.

CI time
=======

``.ci/run`` installs the Python packages, builds sar_cal for d_cosim, runs the unit tests, draws
the core and then runs ``signoff run signoff/core.toml`` and ``signoff run signoff/cv_readout.toml``
whole. The sign-off takes nearly all of the time, and
within it the channel bench, which runs 20 times (tt, ss, ff, ss_mimtyp, ff_mimtyp and 15
mismatch samples), each a transient of 68.6 µs of the whole circuit. signoff runs eight
simulations at once on the 8-core machine.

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

In the twelfth run (4cf89c5) the set-up, the tests, the layout and the core configuration took
about 35 s, the cv_readout benches 1660 s and its faults 43 s. The table gives the wall time of
each bench's runs, read from the times of their files, with eight simulations at a time. signoff
starts the decks first, in the order of the configuration, and the commands (model,
model_blocks, flow, sar) once the decks have all started.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - seconds, all runs
     - longest run
   * - channel
     - 20
     - 8386
     - 472 s
   * - transfer
     - 5 (five dC values in each)
     - 2787
     - 569 s
   * - model
     - 3
     - 716
     - 264 s
   * - flow
     - 1
     - 162
     - 162 s
   * - startup
     - 3
     - 124
     - 47 s
   * - stage1_loop
     - 3
     - 91
     - 33 s
   * - model_blocks
     - 1
     - 45
     - 45 s
   * - noise
     - 1
     - 22
     - 22 s
   * - sar, buffer_loop
     - 1 and 3
     - under 2
     - 1 s

In the tenth run the set-up, the tests, the layout and the core configuration took 39 s. The
channel runs took 467 to 563 s while the machine was shared and 383 to 410 s after, and the
transfer runs 708 to 759 s, all shared. The small benches ran last (stage1_loop 27 to 32 s,
startup 38 to 40 s, noise 32 s, buffer_loop under 2 s). The last channel run started at 1501 s
and ended the run at 1884 s. On a machine of its own, with the channel at about 395 s and the
transfer at about 585 s a run (the trials below), the same work is about 11100 s of simulation,
or about 1400 s on eight cores plus one run's tail.

The channel bench is still about two thirds of the work. CI is now under the 30-minute aim with
about 70 s to spare, so a bench that adds more than about 500 s of simulation on eight cores
will need time taken elsewhere first. The solver trials below are where the last third came
from.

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

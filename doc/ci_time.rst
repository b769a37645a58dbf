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

In the eighth run the core configuration took under two minutes. The cv_readout benches took
the rest, eight simulations at a time. The table gives the wall time of each bench's runs,
read from the times of their deck and log files, so it includes the sharing of the cores.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - seconds, all runs
     - longest run
   * - channel
     - 20
     - 15963
     - 901 s
   * - transfer
     - 5 (five dC values in each)
     - 5526
     - 1146 s
   * - startup
     - 3
     - 151
     - 53 s
   * - stage1_loop
     - 3
     - 123
     - 46 s
   * - noise
     - 1
     - 42
     - 42 s
   * - buffer_loop
     - 3
     - 1
     - 1 s

The channel bench is three quarters of the work, and its 20 runs fill the eight cores three
times over while the five transfer decks hold five cores for 19 minutes. CI is still over the
30-minute aim. Each channel run must cover the synchroniser, eight decisions and two periods on
either side of the dC step, so a shorter run gains little. The next steps are the cost of each
time point (the step limit, reltol, the start-up before RSTN) and a transfer deck that runs its
five dC values as separate runs, measured against the figures of the rows before any of them is
kept.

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

KLU with reltol 1e-3 halves the run, but reltol 1e-3 alone stopped one run, so it is not kept
until ``make stoprate`` shows no stop over the seed population at tt and ss with it and the
transfer deck runs clean at ss. None of these settings is in CI yet.

CI time
=======

``.ci/run`` installs the Python packages, builds sar_cal for d_cosim, runs the unit tests and then
``signoff run signoff/cv_readout.toml`` whole. The sign-off takes nearly all of the time, and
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

This is over the 30-minute aim. The 2 ns step limit that the transfer bench needed doubles its
time points, and the channel runs cannot start before the five transfer runs free their cores.
Shorter channel runs (fewer periods between calibration and readout) are the next step. Such a
change moves the "timestep too small" stops among all 20 channel runs, so it needs a whole sign-off
run of its own (``doc/failures/timestep_too_small.rst``).

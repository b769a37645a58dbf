sar_cal through the OpenROAD flow
=================================

sar_cal is taken from RTL to GDS by the stock OpenROAD flow scripts of the IHP SG13G2 kit, with
the 1.2 V standard cells (sg13g2_stdcell). ``make flow`` runs ``flow/run_flow.sh``, which reads
``flow/config.mk`` and ``flow/constraint.sdc`` and leaves everything under ``build/flow``. It runs
on two threads, since the machine is shared with long simulations.

Constraints
-----------

The bench clock is 200 kHz, but we close timing at a 20 ns period. At 5 us every path would pass
by microseconds and the port budgets would mean nothing, while 20 ns still leaves the logic a wide
margin. The ports are budgeted against the clock as a real pin would be:

.. list-table::
   :header-rows: 1

   * - constraint
     - value
   * - clock period (clk)
     - 20 ns
   * - clock uncertainty
     - 0.2 ns setup, 0.05 ns hold
   * - input and output delay
     - 5 ns max (25% of the period), 0 ns min
   * - derate
     - 0.95 early, 1.05 late, on cells and nets
   * - input driver
     - sg13g2_buf_4, clk included
   * - output load
     - 10 fF
   * - max fanout
     - 8

Port delays count from the mean clock arrival at the registers (``at_mean_arrival`` of the
sign-off's SDC helpers). Before the tree is built that is plain ``-clock clk``, so the stock
repair after clock tree synthesis is skipped. Instead ``flow/post_cts.tcl`` reads the SDC again
with the tree marked as built, which adds a ``-reference_pin``, and repairs timing and legalises
there.

Flow settings
-------------

The flow repairs and reports two corners in one session, slow (1.08 V, 125 C) and fast (1.32 V,
−40 C), with a hold margin and a setup margin of 0.1 ns each. The typical library is used for
synthesis only. A few settings differ from the platform's defaults:

- Routing tracks on Metal1 to Metal5 have a 0.48 um pitch in x and 0.42 um in y, on the cells'
  grid, and global routing takes a layer adjustment of 0.3.
- The clock tree uses clusters of 8 sinks at most, because the Liberty fanout limit of 8 holds on
  the clock too, and 100 um between buffers.
- Fill is sg13g2_fill_1 and sg13g2_fill_2 only, with no decap cells.
- The core utilisation is 40%. The stock power grid needs about 54 um of core width for its
  TopMetal1 straps, and at 55% floorplanning stopped with PDN-0185.
- ``flow/final_corners.tcl`` adds the worst setup and hold slack of each corner to the metrics of
  the finish stage, because the stock metrics give only the worst over both corners.

DRC and LVS
-----------

The flow's DRC is the kit's minimal KLayout deck, run on the final GDS with its density rules off.
Those rules (Activ, GatPoly and metal density) hold for the whole chip, whose fill is placed at the
top level, and on this small block alone they flag 15 markers. The minimal deck without density
is sar_cal's only DRC in the sign-off, and its markers count in ``violations`` below.

sar_cal has no LVS. The flow's ``make lvs`` compares nothing as installed, because the platform
names no LVS deck. The target writes "LVS not supported on this platform" where the report would
be and exits with 0. Given the platform's own deck (``lvs/sg13g2.lvs``) by hand, it stops at once
with no layout loaded, because the deck reads other variable names than the flow passes.

Figures
-------

The ``flow`` bench of ``signoff/cv_readout.toml`` runs ``flow/flow_figures.py``, which runs the
flow afresh and then reads its reports. It prints three figures:

.. list-table::
   :header-rows: 1

   * - figure
     - read from
   * - ``violations``
     - markers in the DRC report of detailed routing, plus nets still breaking the antenna
       rule after routing (detailed routing metrics), plus markers of the kit's minimal KLayout
       DRC deck
   * - ``slack_slow_ns``
     - worse of setup and hold slack at the slow corner, finish metrics
   * - ``slack_fast_ns``
     - worse of setup and hold slack at the fast corner, finish metrics

A missing report or a field that is not a number stops the script with a non-zero exit, so a
broken run never reads as clean.

A clean route leaves its DRC report empty, and so would a run that broke before writing it. The
script therefore parses every line of the report as part of a marker (a ``violation type`` line,
then ``srcs`` and ``comment`` lines, closed by a ``bbox`` line) and compares the number of markers
with the router's own count, ``detailedroute__route__drc_errors`` in the detailed routing
metrics. An empty report passes only when that count is zero. A line that is not part of a
marker, a marker without its ``bbox`` line, a count that is missing or not a whole number, or a
report and count that disagree all stop the script.

Results
-------

The run below is the flow bench (``python3 flow/flow_figures.py``) at commit 4487434, after
sar_cal gained the range logic, with figures from the flow's own metrics. ``make flow`` at the same
commit gave the same violations and slacks.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - die
     - 111.05 um × 111.05 um (12332 um²)
   * - core
     - 5412 um², 19 rows
   * - standard cells (without fill)
     - 140, of which 32 registers, 9 clock buffers, 4 inverters and 27 buffers added by repair
   * - cell area (without fill)
     - 2653 um², of which 1568 um² registers (2313 um² after synthesis)
   * - utilisation
     - 49 %
   * - setup slack, slow and fast
     - 13.239 ns, 14.171 ns
   * - hold slack, slow and fast
     - 0.344 ns, 0.113 ns
   * - ``slack_slow_ns``, ``slack_fast_ns``
     - 0.344 ns, 0.113 ns
   * - routing DRC, antenna and KLayout DRC markers (minimal deck without density)
     - 0, 0, 0
   * - run time (flow and DRC, two threads)
     - 53 s

Hold sets both figures. The repair after the tree inserted five hold buffers, and the fast corner
keeps just the 0.1 ns margin that the repair aims at.

Full DRC
--------

Outside CI we ran the kit's whole KLayout DRC once on the final GDS, with the command of
``make flow-drc``. It runs the kit's ``run_drc.py`` with every rule set the script has: the main
rules, the antenna rules, the density rules and the maximal deck (``sg13g2_maximal.drc``). It was
run as one process on one thread (``--mp=1 --density_thr=1 --antenna``) in deep mode, with
KLayout 0.30.8, and took 32 s. The GDS came from ``make flow`` at commit fdbbf7c, whose flow
inputs are those of e271687, and gave the same violations and slacks as the run above.

Only the global density minimums flag, with one marker each on the whole cell:

.. list-table::
   :header-rows: 1

   * - rule
     - layer
     - minimum
     - sar_cal
   * - AFil.g
     - Activ
     - 35 %
     - 11.48 %
   * - GFil.g
     - GatPoly
     - 15 %
     - 7.26 %
   * - M1.j
     - Metal1
     - 35 %
     - 12.01 %
   * - M2.j
     - Metal2
     - 35 %
     - 2.90 %
   * - M3.j
     - Metal3
     - 35 %
     - 2.64 %
   * - M4.j
     - Metal4
     - 35 %
     - 0.62 %
   * - M5.j
     - Metal5
     - 35 %
     - 1.28 %
   * - TM1.c
     - TopMetal1
     - 25 %
     - 22.91 %
   * - TM2.c
     - TopMetal2
     - 25 %
     - 23.55 %

The main rules, the antenna rules and the 292 checks of the maximal deck gave no marker. The nine
density markers are expected on a block without fill, and the chip's fill must bring every layer
above its minimum. The kit's script ends with an error on any marker, so ``make flow-drc`` fails
on this block.

Sinks' outer ends beyond the reach of a substrate tie
=====================================================

In the drawn layout at 14a5f68, charge_amp's NMOS rows had a substrate tie only below them. The
sinks' fingers are 18 µm wide, so the outer top corners of that row lay 20.8 µm from the tie below
and 30.3 µm from the tie of the row above, which ends at x = ±74.4 µm. The kit's latch-up rule
LU.b allows 20 µm from any part of N+ Activ outside NWell to a substrate tie. The kit's KLayout
deck, which signoff runs, passes a diffusion whole when any part of it is in reach, so the
sign-off DRC was clean. A check of each part, run outside this project, put two markers on the top
edge of the sinks' diffusion, centred at x = ±92.2 µm, y = 80.6 µm.

Fix: ``layout/charge_amp.py`` ties every NMOS row up each outer end as well, the full height of
its diffusion. Each end tie is a separate ptap1, 0.4 µm above the tie below and joined to it in
Metal1, because the two PCells' contacts come closer than Cnt.b allows where they abut.
``layout/core.py`` stops when any part of N+ Activ outside NWell lies farther than 20 µm from a
substrate tie, in any of the three cells (``far_from_ties`` in ``layout/common.py``). In the
merged extraction of ``make reduced``, from 14a5f68 to ad62f52, the wiring capacitance of a few
nets changed by at most 0.33 % (IB to VSS); CIP and CIM did not change.

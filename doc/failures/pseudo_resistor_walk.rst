The wave's centre walked on the pseudo-resistors
================================================

Stage one's DC point between resets rested on two subthreshold pseudo-resistors across each Cint,
and nothing showed it holding beyond the 70 µs of a bench. Run for longer, the wave's centre
walked.

DC sweeps of the charge_amp schematic at e271687 (no shunts) showed each pseudo-resistor limiting
at about ±2.8 pA beyond 0.1 V at tt, 27 C. With the sense inputs at their half-period levels, the
±69 mV common-mode step that the bank's drive from VDM puts on them at every edge, one direction's
limit became 14.1 pA and the other 0.56 pA. At ff and 85 C, 4.65 pA flowed into each sense input
at zero bias. Transients of stage one alone of 1 to 3 ms at the same commit walked the centre at
0.2 to 0.3 V/s on the schematic and at 3.4 to 3.6 V/s with charge_amp and cmfb extracted, and the
benches' ``.option rshunt=1e12`` alone drifted it at 12 to 14 V/s.

``longrun.py --before`` ran the netlist of 90fc5f7 (charge_amp and cmfb from their reduced
extraction, pseudo-resistors in place, no re-centring) for 20 ms, with the bench of the long run
at +0.3 pF:

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - rate over the four quarters of 20 ms (V/s a side)
     - centre at the start and the end
   * - 15 pA into CIP, pushed 100 mV
     - tt
     - 9.95, 7.70, 7.49, 7.12
     - 98 mV, 260 mV
   * - no leak
     - tt
     - 1.51, 1.01, 0.67, 0.44
     - −0.6 mV, 16.8 mV
   * - 15 pA into CIP, pushed 100 mV
     - ff
     - 10.06, 7.58, 7.26, 6.95
     - 109 mV, 269 mV
   * - no leak
     - ff
     - 1.45, 1.08, 0.73, 0.49
     - −0.6 mV, 17.5 mV

Without the leak the walk slows as the pseudo-resistors' mid nodes settle, but it is still moving
at the end of 20 ms. With three times the worst leakage on one input it walks at 7 V/s, about a
tenth of a second to the linear range's edge, because a limiter of a few pA cannot carry 15 pA.

Cause: a pseudo-resistor is a current limiter of a few pA. Under the ±0.5 V wave it carries its
saturated current in each half period wherever the centre sits, so it has no restoring force, and
any difference between its two directions, or any leakage beyond its limit, walks the centre. Its
well sat on the sense input, with a junction to the substrate that no model holds.

Fix: the pseudo-resistors and their replica bias are removed, and sar_cal re-centres stage one
through one parked reset period every 256 periods (design notes, section Continuous operation).
The dc_hold bench holds the centre's equilibrium within ±50 mV and the inputs' level inside the
input pair's range with 15 pA injected, and ``make longrun`` runs the same 20 ms with the
re-centring.

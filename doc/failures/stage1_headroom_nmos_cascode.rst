Stage one without headroom on its NMOS side
===========================================

Once stage one's headroom had a row, it was missed at all three of its corners: −2.0 mV at tt,
23.1 mV at ss and −34.8 mV at ff on the schematic at b396d22, and −268.6 mV at the crossing of
slow transistors, 3.0 V, 85 C and the MIM capacitor small, where the nonlinearity also reached
0.34 %FS.

Cause: the low output's range ends where its NMOS cascode leaves the region of low output
conductance, about 0.33 V above the fold node. The fold nodes stood at 0.38 to 0.52 V, because
the folding sinks were close to their own saturation voltage, and they rose when hot with the
strongly inverted diode that biases the cascode gates.

Fix: the sinks are twice as wide, the cascodes three times, the cascode-bias diode twice, and the
common-mode loop's Miller capacitors grew from 2.6 to 3.1 pF for the sinks' larger gate load. In CI
at d1285e5 (reduced extraction) the headroom is 166.1 to 172.4 mV at tt, ss and ff. The crossing
still reads −76.6 mV, which stands in the pending list (design notes, section Stage-one headroom).

Load capacitors above the largest MIM device
============================================

The first layout drew each load capacitor (XCL1, XCL2, w=l=84u) as one cmim. The kit's cmim
PCell draws it without complaint, but the DRC deck fails it with MIM.g, which allows at most
5625 µm² (a 75 µm square) in one MIM device. The 100u size that the lead may choose fails
the same way.

Fix: each load capacitor is drawn as two halves of CL_SIDE by CL_SIDE/2 in
``layout/charge_amp.py``, which gives 3528 µm² a half at 84u and 5000 µm² at 100u. The
schematic keeps one instance each, because LVS merges parallel capacitors and compares their
total area. The extra perimeter adds about 7 fF to 10.6 pF.

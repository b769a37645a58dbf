Layout coupling in parallel with Cint
=====================================

The first extracted sign-off run (CI at 221427f) read a sensitivity of 3.234 V/pF at tt and
3.233 to 3.236 V/pF at ss_mimtyp and ff_mimtyp, 3% under the schematic's 3.330 V/pF. The
extraction of charge_amp has 15.3 fF from CIP to VON and 17.6 fF from CIM to VOP, less about
2 fF across the sides, from the input wiring that runs beside the output tracks and the tabs of
the integration capacitors. That charge sits in parallel with Cint, so the feedback
capacitance was about 615 fF instead of 600 fF. The same run read the 0.2 pF step 4.2% low at
tt.

Fix: each drawn half of Cint is 292.5 fF (13.91 µm square) instead of 300 fF, so the drawn
capacitors plus the extracted coupling make 0.6 pF. The schematic alone now reads about 2.5%
high, which is expected, because every bench simulates the extraction. In CI at 5698429 the
sensitivity was 3.313 to 3.316 V/pF and the readout error of the 0.2 pF step 1.65 to 2.06%. The CIM side has 2 fF
more coupling than the CIP side, a gain mismatch of 0.3% between the halves, which the
differential reading does not see.

The shrunk halves were given up later, because the wiring's share came from a router and differed
between the sides. Cint's halves are 300 fF again, and the wiring adds 5.76 fF on either side
(failure note "Asymmetric wiring from the channel router").

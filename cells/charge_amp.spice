* charge_amp: folded-cascode charge amplifier of stage one

.subckt charge_amp VDD VSS IB CIP CIM VOP VON VCMFB RST RSTB VCMO RNG RNGB

* bias from IB
XMNB0 IB IB VSS VSS sg13_hv_nmos w=2u l=1u ng=1            $ 10 uA diode
XMNB1 BP IB VSS VSS sg13_hv_nmos w=4u l=1u ng=1            $ 20 uA into the PMOS diode
XMPB0 BP BP VDD VDD sg13_hv_pmos w=6.6u l=1u ng=1          $ 20 uA, same density as tail and tops
XMPB1 CN BP VDD VDD sg13_hv_pmos w=3.3u l=1u ng=1          $ 10 uA
XMNB2 CN CN VSS VSS sg13_hv_nmos w=2u l=3u ng=1            $ weak diode puts the fold nodes near 0.4 V
XMNB3 CP IB VSS VSS sg13_hv_nmos w=2u l=1u ng=1            $ 10 uA
XMPB2 CP CP VDD VDD sg13_hv_pmos w=2u l=2u ng=1            $ weak diode leaves about 0.45 V across the tops

* input pair and tail
XMPT TAIL BP VDD VDD sg13_hv_pmos w=297u l=1u ng=27        $ 0.9 mA, 45x the diode
XMP1 F1 CIP TAIL TAIL sg13_hv_pmos w=1000u l=0.5u ng=100   $ 5.8 mS at 0.45 mA, near weak inversion for noise
XMP2 F2 CIM TAIL TAIL sg13_hv_pmos w=1000u l=0.5u ng=100

* folding sinks, driven by the CMFB
XMN1 F1 VCMFB VSS VSS sg13_hv_nmos w=396u l=4u ng=44       $ 0.55 mA; long for low gm and flicker, wide for a low VDSAT
XMN2 F2 VCMFB VSS VSS sg13_hv_nmos w=396u l=4u ng=44

* cascodes
XMNC1 VON CN F1 VSS sg13_hv_nmos w=240u l=2u ng=24          $ 0.1 mA, long for gm*ro, wide so the output swings to 0.6 V
XMNC2 VOP CN F2 VSS sg13_hv_nmos w=240u l=2u ng=24
XMPC1 VON CP T1 VDD sg13_hv_pmos w=40u l=0.5u ng=4          $ 0.1 mA
XMPC2 VOP CP T2 VDD sg13_hv_pmos w=40u l=0.5u ng=4
XMPT1 T1 BP VDD VDD sg13_hv_pmos w=33u l=1u ng=3            $ 0.1 mA, 5x the diode
XMPT2 T2 BP VDD VDD sg13_hv_pmos w=33u l=1u ng=3

* integration caps, two halves per side
* Each half is 300.0 fF from the kit's cmim (1.5 fF/um2 and 40 aF/um of perimeter), so Cint is
* 0.6 pF from the MIM alone.
XCI1A CIP VON cap_cmim w=14.09u l=14.09u
XCI1B CIP VON cap_cmim w=14.09u l=14.09u
XCI2A CIM VOP cap_cmim w=14.09u l=14.09u
XCI2B CIM VOP cap_cmim w=14.09u l=14.09u

* high-range halves, two more per side
* Their top plates stay on the sense inputs in both ranges, so the input node is the same. RNG joins
* the bottom plates to the output for 1.2 pF, and in the low range they rest on VSS.
XCI1C CIP BX1 cap_cmim w=14.09u l=14.09u
XCI1D CIP BX1 cap_cmim w=14.09u l=14.09u
XCI2C CIM BX2 cap_cmim w=14.09u l=14.09u
XCI2D CIM BX2 cap_cmim w=14.09u l=14.09u

* range switches
* RNG changes only inside a reset, so their charge goes into the reset loop and not into a reading.
XMGN1 BX1 RNG VON VSS sg13_hv_nmos w=6u l=0.45u ng=2       $ with the PMOS about 0.5 kohm, a zero near 0.5 GHz
XMGP1 BX1 RNGB VON VDD sg13_hv_pmos w=6u l=0.4u ng=2
XMGN2 BX2 RNG VOP VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMGP2 BX2 RNGB VOP VDD sg13_hv_pmos w=6u l=0.4u ng=2
XMGR1 BX1 RNGB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1      $ 2 kohm; holds BX within millivolts of VSS through the reset and excitation edges
XMGR2 BX2 RNGB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* reset switches
* The PMOS halves are kept small: their drain junctions in the VDD well are the largest DC
* current into CIP and CIM when hot, and Cint alone carries it between re-centrings.
XMSN1 CIP RST VON VSS sg13_hv_nmos w=20u l=0.45u ng=5       $ low Ron keeps the reset loop's second pole high
XMSP1 CIP RSTB VON VDD sg13_hv_pmos w=6u l=0.4u ng=3
XMSN2 CIM RST VOP VSS sg13_hv_nmos w=20u l=0.45u ng=5
XMSP2 CIM RSTB VOP VDD sg13_hv_pmos w=6u l=0.4u ng=3

* No pseudo-resistors: between resets Cint alone holds the charge, and sar_cal re-centres stage one
* through one parked reset period every 256 excitation periods (design notes, section Continuous operation).
* A subthreshold pseudo-resistor limits at a few pA beyond 0.1 V, so under the ±0.5 V wave it rectified
* any difference of its two directions into a walk of the centre with no restoring force, and its well
* sat on the sense input.

* output load
XCL1 VON VSS cap_cmim w=90u l=90u                           $ 12.2 pF, sets the closed-loop bandwidth
XCL2 VOP VSS cap_cmim w=90u l=90u

* CMFB compensation
* The sink gates form a high-impedance node, so the CM loop is Miller compensated
* here. The caps cancel for differential signals and act as part of the load.
XCC1 VOP VCMFB cap_cmim w=46u l=46u                         $ 3.1 pF, for the wide sinks' gate load
XCC2 VON VCMFB cap_cmim w=46u l=46u

.ends charge_amp

* bias: reference currents and VCMO for the channel

.subckt bias VDD VSS IBIAS IB_AMP IB_CMFB IB_BUFP IB_BUFM IB_CLK VCMO

* reference
XMN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1        $ 10 uA diode
XMN1 PB IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMP0 PB PB VDD VDD sg13_hv_pmos w=6u l=2u ng=1              $ long L for output resistance

* 10 uA outputs
XMP1 IB_AMP PB VDD VDD sg13_hv_pmos w=6u l=2u ng=1
XMP2 IB_CMFB PB VDD VDD sg13_hv_pmos w=6u l=2u ng=1
XMP3 IB_BUFP PB VDD VDD sg13_hv_pmos w=6u l=2u ng=1
XMP4 IB_BUFM PB VDD VDD sg13_hv_pmos w=6u l=2u ng=1
XMP5 IB_CLK PB VDD VDD sg13_hv_pmos w=6u l=2u ng=1

* VCMO = 0.4 VDD
XR1 VDD D1 VSS rhigh w=1u l=46.6u                           $ 66 kohm units, 10 uA at 3.3 V
XR2 D1 D2 VSS rhigh w=1u l=46.6u
XR3 D2 VCMO VSS rhigh w=1u l=46.6u
XR4 VCMO D4 VSS rhigh w=1u l=46.6u
XR5 D4 VSS VSS rhigh w=1u l=46.6u
XCV VCMO VSS cap_cmim w=36.46u l=36.46u                     $ 2 pF

.ends bias

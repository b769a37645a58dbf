* cmfb: continuous-time common-mode feedback for charge_amp

.subckt cmfb VDD VSS IB VOP VON VCMO VCMFB

* bias
XMN0 IB IB VSS VSS sg13_hv_nmos w=2u l=1u ng=1              $ 10 uA diode
XMN1 BPC IB VSS VSS sg13_hv_nmos w=2u l=1u ng=1             $ 10 uA
XMP0 BPC BPC VDD VDD sg13_hv_pmos w=3.3u l=1u ng=1          $ 10 uA diode
XMP1 SA BPC VDD VDD sg13_hv_pmos w=6.6u l=1u ng=1           $ 20 uA tail
XMP2 SB BPC VDD VDD sg13_hv_pmos w=6.6u l=1u ng=1

* sense pairs
XMA1 X VOP SA SA sg13_hv_pmos w=4u l=2u ng=1                $ low gm/Id for a wide input range
XMA2 VCMFB VCMO SA SA sg13_hv_pmos w=4u l=2u ng=1
XMB1 X VON SB SB sg13_hv_pmos w=4u l=2u ng=1
XMB2 VCMFB VCMO SB SB sg13_hv_pmos w=4u l=2u ng=1

* mirror load, VCMFB is its high-impedance output
XMNX X X VSS VSS sg13_hv_nmos w=7.2u l=2u ng=1              $ density of the folding sinks
XMNY VCMFB X VSS VSS sg13_hv_nmos w=7.2u l=2u ng=1

.ends cmfb

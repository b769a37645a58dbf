* cv_channel: the analog channel, with the level shifters to the calibration logic
.subckt cv_channel VDD VSS VDDD VREFP VREFN VCM IBIAS CLK VDP VDM CIP CIM OUTP OUTM
+ CLK_LV CMP_LV CALEN_LV RSTREQ_LV RNG_LV CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* bias and timing
Xbias VDD VSS IBIAS IB_AMP IB_CMFB IB_BUFP IB_BUFM IB_CLK VCMO bias
Xclk VDD VSS IB_CLK CLK CALEN RSTREQ EX EXB SH SHB RST RSTB PARK PARKB LCLK clkgen

* excitation
XdrvP VDD VSS VREFP VREFN VCM EXB PARK PARKB VDP exc_driver
XdrvM VDD VSS VREFP VREFN VCM EX PARK PARKB VDM exc_driver

* stage one
Xamp VDD VSS IB_AMP CIP CIM VOP VON VCMFB RST RSTB VCMO RNG RNGB charge_amp
Xcmfb VDD VSS IB_CMFB VOP VON VCMO VCMFB cmfb
Xtrim VDD VSS CIP CIM VDM VCM D0 D1 D2 D3 D4 D5 D6 D7 trim_bank

* demodulation and output
Xchop VDD VSS VOP VON CHP CHN EX EXB chopper
Xsh VDD VSS CHP CHN HP HN SH SHB sample_hold
XbufP VDD VSS IB_BUFP HP OUTP out_buffer
XbufM VDD VSS IB_BUFM HN OUTM out_buffer

* imbalance sign for the search
Xlatch VDD VSS VOP VON LCLK CMP CMPB strongarm

* logic side
XupC VDD VSS VDDD CALEN_LV CALEN CALENB level_up
XupR VDD VSS VDDD RSTREQ_LV RSTREQ RSTREQB level_up
XupG VDD VSS VDDD RNG_LV RNG RNGB level_up
Xup7 VDD VSS VDDD CODE7 D7 D7B level_up
Xup6 VDD VSS VDDD CODE6 D6 D6B level_up
Xup5 VDD VSS VDDD CODE5 D5 D5B level_up
Xup4 VDD VSS VDDD CODE4 D4 D4B level_up
Xup3 VDD VSS VDDD CODE3 D3 D3B level_up
Xup2 VDD VSS VDDD CODE2 D2 D2B level_up
Xup1 VDD VSS VDDD CODE1 D1 D1B level_up
Xup0 VDD VSS VDDD CODE0 D0 D0B level_up
XdnC VDD VSS VDDD CLK CLK_LV level_down
XdnL VDD VSS VDDD CMP CMP_LV level_down
.ends cv_channel

* cv_readout: cv_channel with sar_cal running in Icarus through d_cosim
.include cv_channel.spice

.subckt cv_readout VDD VSS VDDD VREFP VREFN VCM IBIAS CLK RSTN RANGE VDP VDM CIP CIM OUTP OUTM CAL_DONE
Xch VDD VSS VDDD VREFP VREFN VCM IBIAS CLK VDP VDM CIP CIM OUTP OUTM
+ CLK_LV CMP_LV CALEN_LV RSTREQ_LV RNG_LV CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 cv_channel

* sar_cal's input pins, from the kit's typical Liberty and the synthesised netlist: 32 flip-flop
* clocks on CLK_LV, a nand2b A_N pin and a nor2_2 A pin on CMP_LV, and a flip-flop D pin on RANGE
Cclk_pins CLK_LV VSS 88.6f
Ccmp_pins CMP_LV VSS 8.0f
Crange_pins RANGE VSS 1.4f

* the first node of a d_cosim vector is its most significant bit
Ain [CLK_LV RSTN CMP_LV RANGE] [d_clk d_rstn d_cmp d_range] sar_in
Asar [d_clk d_rstn d_cmp d_range] [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_calen d_rreq d_rng d_done] sar_logic
Aout [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_calen d_rreq d_rng d_done]
+ [CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CALEN_LV RSTREQ_LV RNG_LV CAL_DONE] sar_out

* Thresholds apart: with one threshold the bridge stopped ngspice on a CLK_LV edge (timestep too small).
.model sar_in adc_bridge in_low={0.35*vddd} in_high={0.65*vddd} rise_delay=0.1n fall_delay=0.1n
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_cal.vvp"]
.model sar_out dac_bridge out_low=0 out_high={vddd} t_rise=0.5n t_fall=0.5n
.ends cv_readout

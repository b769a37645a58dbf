* blocks_logic: clkgen, exc_driver and sar_cal checks

.param vdd=3.3 vddd=1.2
.csparam vdd_level={vdd}
.csparam vddd_level={vddd}

* supplies, bias and references
Vvdd vdd 0 {vdd}
Vclkgen vdd vdd_clkgen 0
Ibias vdd ib_clk 10u
Vrefp_src refp_src 0 {vdd/2+1}
Rrefp refp_src vrefp 20
Crefp vrefp 0 1n
Vrefn_src refn_src 0 {vdd/2-1}
Rrefn refn_src vrefn 20
Crefn vrefn 0 1n
Vcm_src cm_src 0 {vdd/2}
Rcm cm_src vcm 20
Ccm vcm 0 1n

* clocks, rising edges at 1 us + k * 5 us, as PWL sources for the reason given in the channel bench
Vclk clk_src 0 pwl(0 0
+ 1.000u 0 1.002u {vdd} 3.500u {vdd} 3.502u 0
+ 6.000u 0 6.002u {vdd} 8.500u {vdd} 8.502u 0
+ 11.000u 0 11.002u {vdd} 13.500u {vdd} 13.502u 0
+ 16.000u 0 16.002u {vdd} 18.500u {vdd} 18.502u 0
+ 21.000u 0 21.002u {vdd} 23.500u {vdd} 23.502u 0
+ 26.000u 0 26.002u {vdd} 28.500u {vdd} 28.502u 0
+ 31.000u 0 31.002u {vdd} 33.500u {vdd} 33.502u 0
+ 36.000u 0 36.002u {vdd} 38.500u {vdd} 38.502u 0
+ 41.000u 0 41.002u {vdd} 43.500u {vdd} 43.502u 0
+ 46.000u 0 46.002u {vdd} 48.500u {vdd} 48.502u 0
+ 51.000u 0 51.002u {vdd} 53.500u {vdd} 53.502u 0
+ 56.000u 0 56.002u {vdd} 58.500u {vdd} 58.502u 0
+ 61.000u 0 61.002u {vdd} 63.500u {vdd} 63.502u 0)
Rclk clk_src clk 50
* the logic's clock is CLK scaled to VDDD, so its edges are CLK's own
Bclkd clkd_src 0 V = v(clk_src)*{vddd/vdd}
* RSTN rises 100 ns after the first CLK edge, as in the channel bench. d_cosim hands sar_cal an input
* only when it changes, so a release before any CLK edge reached sar_cal as its first edge, with no
* falling rst_n before it, and the search never started.
Vrstn rstn_src 0 pwl(0 0 1.1u 0 1.102u {vddd})

* clkgen and its loads
* EX and EXB each also see half of the chopper gates, PARK/PARKB the park switches in the drivers
Xclk vdd_clkgen 0 ib_clk clk calen rstreq ex exb sh shb rst rstb park parkb lclk clkgen
Xdrvp vdd 0 vrefp vrefn vcm ex park parkb excp exc_driver
Xdrvm vdd 0 vrefp vrefn vcm exb park parkb excm exc_driver
Cexcp excp 0 14p
Cexcm excm 0 14p
Cex ex 0 0.2p
Cexb exb 0 0.2p
Csh sh 0 0.2p
Cshb shb 0 0.2p
Crst rst 0 0.1p
Crstb rstb 0 0.1p
Clclk lclk 0 0.1p

* sar_cal in d_cosim, with cmp = 1 while code <= 200
Aclk [clkd_src rstn_src cmp] [clk_dig rstn_dig cmp_dig] bridge_in
Asar [clk_dig rstn_dig cmp_dig] [c7_dig c6_dig c5_dig c4_dig c3_dig c2_dig c1_dig c0_dig calen_dig rreq_dig done_dig] sar_dut
Acode [c7_dig c6_dig c5_dig c4_dig c3_dig c2_dig c1_dig c0_dig done_dig] [c7 c6 c5 c4 c3 c2 c1 c0 done] bridge_out
Acalen [calen_dig rreq_dig] [calen rstreq] bridge_vdd
Bcmp cmp 0 v = (128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) < 200.5*{vddd} ? {vddd} : 0
* thresholds apart, as in cv_readout
.model bridge_in adc_bridge(in_low={0.35*vddd} in_high={0.65*vddd} rise_delay=0.1n fall_delay=0.1n)
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=0.5n t_fall=0.5n)
.model bridge_vdd dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model sar_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_cal.vvp"]

.option method=gear reltol=1e-4
.save v(clk) v(xclk.d1) v(xclk.d2) v(ex) v(exb) v(rst) v(park) v(excp) v(done) v(rstn_src)
+ v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(Vclkgen)

.control
set num_threads=1
tran 10n 63u
let half = vdd_level/2
let dhalf = vddd_level/2

* delays, normal period from 56 us
meas tran d1 trig v(clk) val=$&half rise=1 td=55.5u targ v(xclk.d1) val=$&half rise=1 td=55.5u
meas tran d1f trig v(clk) val=$&half fall=1 td=55.5u targ v(xclk.d1) val=$&half fall=1 td=55.5u
meas tran d2 trig v(xclk.d1) val=$&half rise=1 td=55.5u targ v(xclk.d2) val=$&half rise=1 td=55.5u
meas tran d2f trig v(xclk.d1) val=$&half fall=1 td=55.5u targ v(xclk.d2) val=$&half fall=1 td=55.5u
meas tran ex_rise when v(ex)=$&half rise=1 td=55.5u
meas tran exb_fall when v(exb)=$&half fall=1 td=55.5u
meas tran ex_fall when v(ex)=$&half fall=1 td=55.5u
meas tran exb_rise when v(exb)=$&half rise=1 td=55.5u
let skew = max(abs(ex_rise - exb_fall), abs(ex_fall - exb_rise))

* reset in the calibration period from 41 us, where the drivers are not parked
meas tran rst_on when v(rst)=$&half rise=1 td=41u
meas tran rst_off when v(rst)=$&half fall=1 td=41u
meas tran park_cal max v(park) from=41u to=46.7u

* the one park, from the edge that ends the search (51 us) to the first normal edge
meas tran park_on when v(park)=$&half rise=1 td=50.5u
meas tran park_off when v(park)=$&half fall=1 td=50.5u
* the parked driver output must not step towards VREFP when PARK and EX change together
meas tran exc_park_max max v(excp) from=51.2u to=51.45u
meas tran rst_normal max v(rst) from=56.6u to=63u
meas tran park_normal max v(park) from=56.6u to=63u

* excitation edge, 10 to 90 % of the 2 V step
let high = half + 0.8
let low = half - 0.8
meas tran edge_fall trig v(excp) val=$&high fall=1 td=55.5u targ v(excp) val=$&low fall=1 td=55.5u
meas tran edge_rise trig v(excp) val=$&low rise=1 td=55.5u targ v(excp) val=$&high rise=1 td=55.5u

* clkgen supply over a normal period
meas tran iclk avg i(Vclkgen) from=57u to=62u

* calibration
meas tran rstn_up when v(rstn_src)=$&dhalf rise=1
meas tran done_up when v(done)=$&dhalf rise=1
let code = (128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0))/vddd_level
meas tran code_end find code at=62u

let d1_ns = d1*1e9
let d1_fall_ns = d1f*1e9
let d2_ns = d2*1e9
let d2_fall_ns = d2f*1e9
let ex_skew_ns = skew*1e9
let cal_rst_on_us = rst_on*1e6 - 41
let cal_rst_off_us = rst_off*1e6 - 41
let park_on_us = park_on*1e6 - 51
let park_off_us = park_off*1e6 - 51
let edge_ns = max(edge_fall, edge_rise)*1e9
let clkgen_idd_ua = iclk*1e6
let cal_time_us = (done_up - rstn_up)*1e6
echo "d1_ns = $&d1_ns"
echo "d1_fall_ns = $&d1_fall_ns"
echo "d2_ns = $&d2_ns"
echo "d2_fall_ns = $&d2_fall_ns"
echo "ex_skew_ns = $&ex_skew_ns"
echo "cal_rst_on_us = $&cal_rst_on_us"
echo "cal_rst_off_us = $&cal_rst_off_us"
echo "cal_park_max_v = $&park_cal"
echo "park_on_us = $&park_on_us"
echo "park_off_us = $&park_off_us"
echo "park_exc_max_v = $&exc_park_max"
echo "normal_rst_max_v = $&rst_normal"
echo "normal_park_max_v = $&park_normal"
echo "edge_ns = $&edge_ns"
echo "clkgen_idd_ua = $&clkgen_idd_ua"
echo "cal_time_us = $&cal_time_us"
echo "final_code = $&code_end"
* CPU time for the CI time notes
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

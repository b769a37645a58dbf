startup: stage one's output common mode and VCMO settling after the supplies become valid
.include ../cells/cv_channel.spice
.param vdd=3.3 vddd=1.2

* Supplies, references and IBIAS ramp up together in 1 us and are valid from then on, the instant
* from which the port table's RSTN rule counts. The clock starts 0.5 us later, so clkgen and the
* bias block start from a cold channel. The run starts from zero (uic), as the whole channel's
* operating point does not converge.
VDD vdd 0 pwl(0 0 1u {vdd})
VDDD vddd 0 pwl(0 0 1u {vddd})
Vrefp refp_src 0 pwl(0 0 1u {vdd/2+1})
Rrefp refp_src vrefp 20
Crefp vrefp 0 1n
Vrefn refn_src 0 pwl(0 0 1u {vdd/2-1})
Rrefn refn_src vrefn 20
Crefn vrefn 0 1n
Vcm cm_src 0 pwl(0 0 1u {vdd/2})
Rcm cm_src vcm 20
Ccm vcm 0 1n
Ibias vdd ibias pwl(0 0 1u 10u)

* clock from 1.5 us, a PWL for the reason given in the channel bench
Vclk clk_src 0 pwl(0 0
+ 1.5000u 0 1.5020u {vdd} 4.0000u {vdd} 4.0020u 0
+ 6.5000u 0 6.5020u {vdd} 9.0000u {vdd} 9.0020u 0
+ 11.5000u 0 11.5020u {vdd} 14.0000u {vdd} 14.0020u 0
+ 16.5000u 0 16.5020u {vdd} 19.0000u {vdd} 19.0020u 0)
Rclk clk_src clk 50

* sar_cal held in reset: CALEN and RSTREQ high and the mid code, with its pin loads
Vcal cal_src 0 pwl(0 0 1u {vddd})
Rcal cal_src calen 1k
Vc7 c7_src 0 pwl(0 0 1u {vddd})
Rc7 c7_src code7 1k
Rc6 code6 0 1k
Rc5 code5 0 1k
Rc4 code4 0 1k
Rc3 code3 0 1k
Rc2 code2 0 1k
Rc1 code1 0 1k
Rc0 code0 0 1k
Cclk_lv clk_lv 0 55f
Ccmp_lv cmp_lv 0 27f

* sensor bridge at dC = 0 with its parasitics
Cpp vdp cip 5p
Cmp vdm cip 5p
Cmm vdm cim 5p
Cpm vdp cim 5p
Cparp cip 0 5p
Cparm cim 0 5p

Xch vdd 0 vddd vrefp vrefn vcm ibias clk vdp vdm cip cim outp outm
+ clk_lv cmp_lv calen calen 0 code7 code6 code5 code4 code3 code2 code1 code0 cv_channel

* off-chip load
Cloadp outp 0 10p
Cloadm outm 0 10p

.option klu
.save v(clk) v(xch.vop) v(xch.von) v(xch.vcmo)

.control
set num_threads=1
tran 5n 21u 0 10n uic
wrdata startup.dat v(clk) v(xch.vop) v(xch.von) v(xch.vcmo)
* CPU time for the CI time notes
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

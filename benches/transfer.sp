transfer: held output of cv_channel against five steps of sensor dC, trim code 128
.include ../cells/cv_channel.spice
.param vdd=3.3 vddd=1.2
* gain range: 0 for 3.33 V/pF over +-0.3 pF, 1 for 1.67 V/pF over +-0.6 pF
.param range=0

* supplies and references ramp up from 0 V in 0.5 us, 20 ohm with 1 nF at each reference pin
* The run starts from zero (uic): the operating point of the whole channel does not converge.
VDD vdd 0 pwl(0 0 0.5u {vdd})
VDDD vddd 0 pwl(0 0 0.5u {vddd})
Vrefp refp_src 0 pwl(0 0 0.5u {vdd/2+1})
Rrefp refp_src vrefp 20
Crefp vrefp 0 1n
Vrefn refn_src 0 pwl(0 0 0.5u {vdd/2-1})
Rrefn refn_src vrefn 20
Crefn vrefn 0 1n
Vcm cm_src 0 pwl(0 0 0.5u {vdd/2})
Rcm cm_src vcm 20
Ccm vcm 0 1n
Ibias vdd ibias 10u

* clock: first rise at 1 us, 2 ns edges through 50 ohm, a PWL for the reason given in the channel bench
Vclk clk_src 0 pwl(0 0
+ 1.0000u 0 1.0020u {vdd} 3.5000u {vdd} 3.5020u 0
+ 6.0000u 0 6.0020u {vdd} 8.5000u {vdd} 8.5020u 0
+ 11.0000u 0 11.0020u {vdd} 13.5000u {vdd} 13.5020u 0
+ 16.0000u 0 16.0020u {vdd} 18.5000u {vdd} 18.5020u 0
+ 21.0000u 0 21.0020u {vdd} 23.5000u {vdd} 23.5020u 0
+ 26.0000u 0 26.0020u {vdd} 28.5000u {vdd} 28.5020u 0
+ 31.0000u 0 31.0020u {vdd} 33.5000u {vdd} 33.5020u 0
+ 36.0000u 0 36.0020u {vdd} 38.5000u {vdd} 38.5020u 0
+ 41.0000u 0 41.0020u {vdd} 43.5000u {vdd} 43.5020u 0
+ 46.0000u 0 46.0020u {vdd} 48.5000u {vdd} 48.5020u 0
+ 51.0000u 0 51.0020u {vdd} 53.5000u {vdd} 53.5020u 0
+ 56.0000u 0 56.0020u {vdd} 58.5000u {vdd} 58.5020u 0
+ 61.0000u 0 61.0020u {vdd} 63.5000u {vdd} 63.5020u 0
+ 66.0000u 0 66.0020u {vdd} 68.5000u {vdd} 68.5020u 0)
Rclk clk_src clk 50

* logic inputs: calibration periods until 6.1 us (CALEN and RSTREQ high), then the parked reset and
* code 128 held
Vcal cal_src 0 pwl(0 0 0.5u {vddd} 6.1u {vddd} 6.102u 0)
Rcal cal_src calen 1k
Vc7 c7_src 0 pwl(0 0 0.5u {vddd})
Rc7 c7_src code7 1k
Rc6 code6 0 1k
Rc5 code5 0 1k
Rc4 code4 0 1k
Rc3 code3 0 1k
Rc2 code2 0 1k
Rc1 code1 0 1k
Rc0 code0 0 1k
Vrng rng_lv 0 {range*vddd}
Cclk_lv clk_lv 0 5f
Ccmp_lv cmp_lv 0 5f

* sensor bridge: 5 pF +- dC/2 branches, 5 pF parasitic per sense input
* A mover of the range's full scale (0.3 or 0.6 pF) hangs from each input's branches, a bottom plate
* at VDM + mix*(VDP - VDM), which acts as mix*mover from VDP and (1 - mix)*mover from VDM. Each arm
* keeps 10 pF, so a move adds no common charge.
.param mover={0.3p*(1 + range)}
Cpp vdp cip {5p - mover/2}
Cmp vdm cip {5p - mover/2}
Cmm vdm cim {5p - mover/2}
Cpm vdp cim {5p - mover/2}

* dC steps through -1, -1/2, 0, 1/2 and 1 of full scale, two and a half periods each (the first
* three). The first is set while the drivers are parked (VDP = VDM, so no charge moves), and each
* later one in the 0.4 us after a clock edge. The bench reads the third and fourth held phases of
* each step.
Vmixp mixp 0 pwl(0 0.5 6.15u 0.5 6.22u 0 18.5u 0 18.9u 0.25 31u 0.25 31.4u 0.5 43.5u 0.5 43.9u 0.75
+ 56u 0.75 56.4u 1)
Bmixm mixm 0 V = 1 - v(mixp)
Bdc dc_ff 0 V = {1e15*mover}*(v(mixp) - v(mixm))
Bmovep movep 0 V = v(vdm) + v(mixp)*(v(vdp) - v(vdm))
Bmovem movem 0 V = v(vdm) + v(mixm)*(v(vdp) - v(vdm))
Cmovep movep cip {mover}
Cmovem movem cim {mover}
Cparp cip 0 5p
Cparm cim 0 5p

* the driver load that the movers take off
Cdrvp vdp 0 {mover}
Cdrvm vdm 0 {mover}

Xch vdd 0 vddd vrefp vrefn vcm ibias clk vdp vdm cip cim outp outm
+ clk_lv cmp_lv calen calen rng_lv code7 code6 code5 code4 code3 code2 code1 code0 cv_channel

* off-chip load
Cloadp outp 0 10p
Cloadm outm 0 10p

* stage one alone in open loop, for the output range where its gain is within 6 dB of its peak
* A servo on the sink gates holds the output common mode on VCMO, as in the charge_amp_gain bench.
* open_loop powers it for the DC sweep only, and the transients run with all of its nodes at 0 V.
.param open_loop=1
Vdd_ol vdd_ol 0 {open_loop*vdd}
Iib_ol vdd_ol ib_ol {open_loop*10u}
Vcmo_ol vcmo_ol 0 {open_loop*0.4*vdd}
Vinp_ol cip_ol vcmo_ol 0
Xamp_ol vdd_ol 0 ib_ol cip_ol vcmo_ol vop_ol von_ol vcmfb_ol 0 vdd_ol vcmo_ol 0 vdd_ol charge_amp
Bservo_ol vcmfb_ol 0 V = {open_loop}*(0.9 + 0.5*tanh(100*((v(vop_ol) + v(von_ol))/2 - v(vcmo_ol))))
.nodeset v(vop_ol)={0.4*vdd} v(von_ol)={0.4*vdd} v(vcmfb_ol)=1.0 v(ib_ol)=0.9

* the KLU solver and a 5 ns step limit take a third off this run with the same figures. Trapezoidal
* integration is not used here because it stopped two runs at tt at stage one's reset edges.
.option klu
.save v(clk) v(vdp) v(xch.vop) v(xch.von) v(outp) v(outm) v(xch.vcmo) v(dc_ff)
.save v(vop_ol) v(von_ol)

.control
set num_threads=1
dc Vinp_ol -0.5m 0.5m 4u
wrdata stage1_gain.dat v(vop_ol) v(von_ol)
alterparam open_loop = 0
reset

tran 2n 68.6u 0 5n uic
wrdata transfer.dat v(clk) v(vdp) v(xch.vop) v(xch.von) v(outp) v(outm) v(xch.vcmo) v(dc_ff)
* CPU time for the CI time notes
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

channel: reset release, calibration against a bench imbalance, then a 0.2 pF step in dC
.include ../cells/cv_readout.spice
.param vdd=3.3 vddd=1.2
.param imbalance=0.6p
* VCM 10 mV below the midpoint of VREFP and VREFN, the edge of its port tolerance
.param vcm_offset=-10m
* supply ramp, and a delay of RSTN and of everything after it, for the runs from a slow power-up
.param ramp=0.5u shift=0
.csparam stop={68.6u+shift}

* supplies and references ramp up from 0 V, 20 ohm with 1 nF at each reference pin
* The run starts from zero (uic): the operating point of the whole channel does not converge.
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VDDD vddd 0 pwl(0 0 {ramp} {vddd})
Vrefp refp_src 0 pwl(0 0 {ramp} {vdd/2+1})
Rrefp refp_src vrefp 20
Crefp vrefp 0 1n
Vrefn refn_src 0 pwl(0 0 {ramp} {vdd/2-1})
Rrefn refn_src vrefn 20
Crefn vrefn 0 1n
Vcm cm_src 0 pwl(0 0 {ramp} {vdd/2+vcm_offset})
Rcm cm_src vcm 20
Ccm vcm 0 1n
Ibias vdd ibias 10u

* clock rises at 1.0007 + 5k us, RSTN 100 ns after the first edge, the slow case for the synchroniser
* CLK is a PWL with its corners written out. A PULSE source finds its place in the period with
* floor((t - td)/per), which came out one period short at the fourth rising edge (16.0007 us) and
* stopped some runs there with "timestep too small".
Vclk clk_src 0 pwl(0 0
+ 1.0007u 0 1.0027u {vdd} 3.5007u {vdd} 3.5027u 0
+ 6.0007u 0 6.0027u {vdd} 8.5007u {vdd} 8.5027u 0
+ 11.0007u 0 11.0027u {vdd} 13.5007u {vdd} 13.5027u 0
+ 16.0007u 0 16.0027u {vdd} 18.5007u {vdd} 18.5027u 0
+ 21.0007u 0 21.0027u {vdd} 23.5007u {vdd} 23.5027u 0
+ 26.0007u 0 26.0027u {vdd} 28.5007u {vdd} 28.5027u 0
+ 31.0007u 0 31.0027u {vdd} 33.5007u {vdd} 33.5027u 0
+ 36.0007u 0 36.0027u {vdd} 38.5007u {vdd} 38.5027u 0
+ 41.0007u 0 41.0027u {vdd} 43.5007u {vdd} 43.5027u 0
+ 46.0007u 0 46.0027u {vdd} 48.5007u {vdd} 48.5027u 0
+ 51.0007u 0 51.0027u {vdd} 53.5007u {vdd} 53.5027u 0
+ 56.0007u 0 56.0027u {vdd} 58.5007u {vdd} 58.5027u 0
+ 61.0007u 0 61.0027u {vdd} 63.5007u {vdd} 63.5027u 0
+ 66.0007u 0 66.0027u {vdd} 68.5007u {vdd} 68.5027u 0
+ 71.0007u 0 71.0027u {vdd} 73.5007u {vdd} 73.5027u 0
+ 76.0007u 0 76.0027u {vdd} 78.5007u {vdd} 78.5027u 0
+ 81.0007u 0 81.0027u {vdd} 83.5007u {vdd} 83.5027u 0
+ 86.0007u 0 86.0027u {vdd} 88.5007u {vdd} 88.5027u 0
+ 91.0007u 0 91.0027u {vdd} 93.5007u {vdd} 93.5027u 0
+ 96.0007u 0 96.0027u {vdd} 98.5007u {vdd} 98.5027u 0)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {1.1007u+shift} 0 {1.1027u+shift} {vddd})
Rrst rst_src rstn 1k
Cdone cal_done 0 5f

* sensor bridge with the one-arm imbalance from VDP to CIP
Cpp vdp cip {5p + imbalance}
Cmp vdm cip 4.9p
Cmm vdm cim 5p
Cpm vdp cim 4.9p
Cparp cip 0 5p
Cparm cim 0 5p

* dC step of +0.2 pF at the VDP edge of 61.5 us (plus the shift): 0.1 pF on each arm moves from one excitation to the other, so each arm's
* capacitance stays 10 pF; the move ends with equal end voltages, so it adds no net charge
Vstep step 0 pwl(0 0 {61u+shift} 0 {62u+shift} 1)
Bmovep movep 0 V = v(vdm) + v(step)*(v(vdp)-v(vdm))
Bmovem movem 0 V = v(vdp) + v(step)*(v(vdm)-v(vdp))
Cmovep movep cip 0.1p
Cmovem movem cim 0.1p

Xdut vdd 0 vddd vrefp vrefn vcm ibias clk rstn 0 vdp vdm cip cim outp outm cal_done cv_readout

* off-chip load
Cloadp outp 0 10p
Cloadm outm 0 10p

* trapezoidal integration and the KLU solver take a third off this run with the same figures. They
* are set here and not for the project, because KLU fails the operating point of the AC benches and
* trapezoidal integration stopped the transfer bench at stage one's reset edges.
.option method=trap klu
.save v(clk) v(rstn) v(vdp) v(vrefp) v(vrefn) v(step) v(outp) v(outm) v(xdut.xch.vop) v(xdut.xch.von)
+ v(cal_done) i(VDD) v(xdut.code7) v(xdut.code6) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2)
+ v(xdut.code1) v(xdut.code0)

.control
set num_threads=1
* ngspice sets trtol to 1 for the XSPICE devices. It stays 1 through the supply ramp, where xtrtol
* of 2 and 3 stopped some runs, and goes to 2 once the transient resumes at 3 us, which takes about
* a seventh off the time points at tt.
stop when time = 3u
tran 5n $&stop 0 10n uic
set xtrtol=2
resume
let held = v(outp) - v(outm)
let stage1 = v(xdut.xch.vop) - v(xdut.xch.von)
let supply = -i(VDD)
wrdata channel.dat held stage1 v(cal_done) v(clk) v(rstn) v(vdp) v(vrefp) v(vrefn) v(step) supply v(xdut.code7) v(xdut.code6) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
* CPU time for the CI time notes
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

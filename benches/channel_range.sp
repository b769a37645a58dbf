channel_range: calibration in the low range, the high range with a 0.4 pF step, and the low range again
.include ../cells/cv_readout.spice
.param vdd=3.3 vddd=1.2
.param imbalance=0.6p
.param vcm_offset=-10m

* supplies and references ramp up from 0 V, 20 ohm with 1 nF at each reference pin
* The run starts from zero (uic): the operating point of the whole channel does not converge.
VDD vdd 0 pwl(0 0 0.5u {vdd})
VDDD vddd 0 pwl(0 0 0.5u {vddd})
Vrefp refp_src 0 pwl(0 0 0.5u {vdd/2+1})
Rrefp refp_src vrefp 20
Crefp vrefp 0 1n
Vrefn refn_src 0 pwl(0 0 0.5u {vdd/2-1})
Rrefn refn_src vrefn 20
Crefn vrefn 0 1n
Vcm cm_src 0 pwl(0 0 0.5u {vdd/2+vcm_offset})
Rcm cm_src vcm 20
Ccm vcm 0 1n
Ibias vdd ibias 10u

* clock rises at 1.0007 + 5k us, as in the channel bench; RSTN 100 ns after the first edge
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
+ 96.0007u 0 96.0027u {vdd} 98.5007u {vdd} 98.5027u 0
+ 101.0007u 0 101.0027u {vdd} 103.5007u {vdd} 103.5027u 0
+ 106.0007u 0 106.0027u {vdd} 108.5007u {vdd} 108.5027u 0
+ 111.0007u 0 111.0027u {vdd} 113.5007u {vdd} 113.5027u 0
+ 116.0007u 0 116.0027u {vdd} 118.5007u {vdd} 118.5027u 0
+ 121.0007u 0 121.0027u {vdd} 123.5007u {vdd} 123.5027u 0
+ 126.0007u 0 126.0027u {vdd} 128.5007u {vdd} 128.5027u 0
+ 131.0007u 0 131.0027u {vdd} 133.5007u {vdd} 133.5027u 0
+ 136.0007u 0 136.0027u {vdd} 138.5007u {vdd} 138.5027u 0)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 1.1007u 0 1.1027u {vddd})
Rrst rst_src rstn 1k
Cdone cal_done 0 5f

* RANGE rises 1.3 us into the first normal period and falls 1.3 us into period 19
Vrange range_src 0 pwl(0 0 52.3007u 0 52.3027u {vddd} 97.3007u {vddd} 97.3027u 0)
Rrange range_src range 1k

* sensor bridge with the one-arm imbalance from VDP to CIP
Cpp vdp cip {5p + imbalance}
Cmp vdm cip 4.9p
Cmm vdm cim 5p
Cpm vdp cim 4.9p
Cparp cip 0 5p
Cparm cim 0 5p

* dC of 0.2 pF times the mover's level: 0 through calibration, -1 from the park of the first normal
* period, and +1 after a ramp across the VDP edge of period 18. A mover's plate at level s stands at
* the drivers' mean plus s times half their difference, so each arm keeps its capacitance.
Vlevel level 0 pwl(0 0 51.1507u 0 51.2207u -1 91.0007u -1 92.0007u 1)
Bmovep movep 0 V = 0.5*(v(vdp) + v(vdm)) + 0.5*v(level)*(v(vdp) - v(vdm))
Bmovem movem 0 V = 0.5*(v(vdp) + v(vdm)) - 0.5*v(level)*(v(vdp) - v(vdm))
Cmovep movep cip 0.2p
Cmovem movem cim 0.2p

Xdut vdd 0 vddd vrefp vrefn vcm ibias clk rstn range vdp vdm cip cim outp outm cal_done cv_readout

* off-chip load
Cloadp outp 0 10p
Cloadm outm 0 10p

* solver settings as in the channel bench
.option method=trap klu
.save v(clk) v(rstn) v(range) v(vrefp) v(vrefn) v(level) v(outp) v(outm) v(cal_done)
+ v(xdut.rng_lv) v(xdut.rstreq_lv)

.control
set num_threads=1
stop when time = 3u
tran 5n 136.1007u 0 10n uic
set xtrtol=2
resume
let held = v(outp) - v(outm)
wrdata channel_range.dat held v(cal_done) v(clk) v(rstn) v(range) v(vrefp) v(vrefn) v(level) v(xdut.rng_lv) v(xdut.rstreq_lv)
* CPU time for the CI time notes
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

stage1_offset: input-referred offset of charge_amp with cmfb, held in reset
.param vdd=3.3 vddd=1.2
.option gmin=1e-15

* In reset each output is tied to its own sense input, so the differential input is the stage's offset
* (input pair, folding sinks and tops together).
VDD vdd 0 {vdd}
Ibias vdd ibias 10u
Vrst rst 0 {vdd}
Vrstb rstb 0 0
Vcm cm 0 {vdd/2}

Xbias vdd 0 ibias ib_amp ib_cmfb ib_bufp ib_bufm ib_clk vcmo bias
Rclk_load ib_clk 0 50k
Rbufp_load ib_bufp 0 50k
Rbufm_load ib_bufm 0 50k
Xamp vdd 0 ib_amp cip cim vop von vcmfb rst rstb vcmo 0 vdd charge_amp
Xcmfb vdd 0 ib_cmfb vop von vcmo vcmfb cmfb

* bridge held at VCM
Cbp cip cm 10p
Cpp cip 0 5p
Cbm cim cm 10p
Cpm cim 0 5p

.nodeset v(cip)={0.4*vdd} v(cim)={0.4*vdd} v(vop)={0.4*vdd} v(von)={0.4*vdd}

.control
set num_threads=1
op
let offset_mv = 1e3*(v(cip) - v(cim))
echo "offset_mv = $&offset_mv"
* CPU time for the CI time notes
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

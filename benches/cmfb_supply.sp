cmfb_supply: supply current and common-mode transconductance of cmfb alone
.param vdd=3.3

VDD vdd 0 {vdd}
IIB vdd ib 10u
VCMO vcmo 0 {0.4*vdd}
VSENSE sense vcmo 0
* the folding sinks' gate level holds the output
VFB vcmfb 0 0.7

XCMFB vdd 0 ib sense sense vcmo vcmfb cmfb

.control
set num_threads=1
op
let idd_ua = -1e6*i(VDD)
echo "idd_ua = $&idd_ua"
dc VSENSE -10m 10m 10m
let gm_us = 1e6*(i(VFB)[2] - i(VFB)[0])/20m
echo "gm_us = $&gm_us"
* CPU time for the CI time notes
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

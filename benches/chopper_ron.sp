chopper_ron: worst on-resistance of the chopper's four paths over the stage-one output range
.param vdd=3.3
.csparam low={0.4*vdd-0.6} high={0.4*vdd+0.6}

VDD vdd 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0

* inputs swept over VCMO -0.6 V to +0.6 V; each output draws a small current
VINP inp 0 {0.4*vdd}
BINN inn 0 V = v(inp)
XSTRAIGHT vdd 0 inp inn sp sn hi lo chopper
XCROSSED vdd 0 inp inn cp cn lo hi chopper
ISP sp 0 10u
ISN sn 0 10u
ICP cp 0 10u
ICN cn 0 10u

.control
set num_threads=1
dc VINP $&low $&high 0.05
let r1 = (v(inp) - v(sp))/10u
let r2 = (v(inn) - v(sn))/10u
let r3 = (v(inp) - v(cn))/10u
let r4 = (v(inn) - v(cp))/10u
let worst = vecmax(r1)
if vecmax(r2) > worst
  let worst = vecmax(r2)
end
if vecmax(r3) > worst
  let worst = vecmax(r3)
end
if vecmax(r4) > worst
  let worst = vecmax(r4)
end
echo "ron_ohm = $&worst"
* CPU time for the CI time notes
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

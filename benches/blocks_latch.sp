blocks_latch: strongarm decision time and sign, level shifter delays
.param vdd=3.3 vddd=1.2
.param vcm={0.4*vdd} small=10m large=1
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VSS vss 0 0

* comparator clock, 200 ns period, evaluates from 100 ns in each period
VCLK clk_src 0 pulse(0 {vdd} 99n 2n 2n 98n 200n)
RCLK clk_src clk 50

* Inputs change during precharge. The expected decisions are 0 1 0 1 0.
VINP inp_src 0 pwl(0 {vcm-small/2} 200n {vcm-small/2} 202n {vcm+small/2} 400n {vcm+small/2}
+ 402n {vcm-small/2} 600n {vcm-small/2} 602n {vcm+large/2} 800n {vcm+large/2} 802n {vcm-large/2})
VINN inn_src 0 pwl(0 {vcm+small/2} 200n {vcm+small/2} 202n {vcm-small/2} 400n {vcm-small/2}
+ 402n {vcm+small/2} 600n {vcm+small/2} 602n {vcm-large/2} 800n {vcm-large/2} 802n {vcm+large/2})

* stage-one output impedance and load
RINP inp_src inp 1k
RINN inn_src inn 1k
CINP inp vss 10p
CINN inn vss 10p

XCMP vdd vss inp inn clk q qb strongarm
XQD vdd vss vddd q q_core level_down
XQBD vdd vss vddd qb qb_core level_down
CQ q_core vss 10f
CQB qb_core vss 10f

* level shifters, each driven through 50 ohm with 2 ns edges
VUP up_src 0 pulse(0 {vddd} 50n 2n 2n 100n 200n)
RUP up_src up_a 50
XUP vdd vss vddd up_a up_y up_yb level_up
CUPY up_y vss 50f
CUPYB up_yb vss 50f

VDN dn_src 0 pulse(0 {vdd} 50n 2n 2n 100n 200n)
RDN dn_src dn_a 50
XDN vdd vss vddd dn_a dn_y level_down
CDNY dn_y vss 10f

.control
set num_threads=1
save vdd vddd clk q qb up_a up_y up_yb dn_a dn_y
tran 0.1n 1000n

let half = v(vdd)[0]/2
let halfd = v(vddd)[0]/2

* decision time, 10 mV, Q rising in period 1 and falling in period 2
let tclk1 = -1
let tclk2 = -1
let tqr = -1
let tqf = -1
meas tran tclk1 when v(clk)=$&half rise=1 td=250n
meas tran tclk2 when v(clk)=$&half rise=1 td=450n
meas tran tqr when v(q)=$&half rise=1 td=250n
meas tran tqf when v(q)=$&half fall=1 td=450n
let errors = 0
if tclk1 > 0 & tqr > tclk1 & tclk2 > 0 & tqf > tclk2
  let decide_rise = (tqr - tclk1)*1e9
  let decide_fall = (tqf - tclk2)*1e9
  let latch_decision_ns = decide_rise
  if decide_fall > decide_rise
    let latch_decision_ns = decide_fall
  end
  echo "latch_decision_ns = $&latch_decision_ns"
else
  let errors = errors + 1
end

* sign, Q sampled late in each precharge, after the decision
meas tran q0 find v(q) at=290n
meas tran q1 find v(q) at=490n
meas tran q2 find v(q) at=690n
meas tran q3 find v(q) at=890n
meas tran q4 find v(q) at=995n
meas tran qb3 find v(qb) at=890n
let errors = errors + (q0 gt half) + (q1 lt half) + (q2 gt half) + (q3 lt half) + (q4 gt half) + (qb3 gt half)
echo "latch_sign_errors = $&errors"

* level_up delays
let lup_r = -1
let lup_f = -1
let lupb_r = -1
let lupb_f = -1
meas tran lup_r trig v(up_a) val=$&halfd rise=1 targ v(up_y) val=$&half rise=1
meas tran lup_f trig v(up_a) val=$&halfd fall=1 targ v(up_y) val=$&half fall=1
meas tran lupb_f trig v(up_a) val=$&halfd rise=1 targ v(up_yb) val=$&half fall=1
meas tran lupb_r trig v(up_a) val=$&halfd fall=1 targ v(up_yb) val=$&half rise=1
if lup_r > 0 & lup_f > 0 & lupb_r > 0 & lupb_f > 0
  let level_up_ns = lup_r
  if lup_f > level_up_ns
    let level_up_ns = lup_f
  end
  if lupb_r > level_up_ns
    let level_up_ns = lupb_r
  end
  if lupb_f > level_up_ns
    let level_up_ns = lupb_f
  end
  let level_up_ns = level_up_ns*1e9
  echo "level_up_ns = $&level_up_ns"
end

* level_down delays
let ldn_r = -1
let ldn_f = -1
meas tran ldn_r trig v(dn_a) val=$&half rise=1 targ v(dn_y) val=$&halfd rise=1
meas tran ldn_f trig v(dn_a) val=$&half fall=1 targ v(dn_y) val=$&halfd fall=1
if ldn_r > 0 & ldn_f > 0
  let level_down_ns = ldn_r
  if ldn_f > level_down_ns
    let level_down_ns = ldn_f
  end
  let level_down_ns = level_down_ns*1e9
  echo "level_down_ns = $&level_down_ns"
end
* CPU time for the CI time notes
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

buffer_loop: out_buffer follower into 10 pF, loop gain
.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
VSS vss 0 0
IB vdd ib 10u

* hold node
* The follower loop is closed inside the cell, so we drive IN and take the
* loop gain as T = H/(1-H) from the closed-loop response H = v(out)/v(in).
* L1 sets the DC level and C1 carries the AC drive.
VCM cm 0 {0.4*vdd}
L1 cm in 1G
VAC drive 0 dc 0 ac 1
C1 drive in 1
Chold in vss 4p

XDUT vdd vss ib in out out_buffer
CL out vss 10p

.control
set num_threads=1
save in out
ac dec 40 1 1g
let h = v(out)/v(in)
let loop = h/(1-h)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf when loopdb=0
meas ac ph_ugf find loopph when loopdb=0
meas ac gain_lf find loopdb at=10
if ugf > 0
  let pm = 180 + ph_ugf
  let ugf_mhz = ugf/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
end
echo "dc_gain_db = $&gain_lf"
* CPU time for the CI time notes
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

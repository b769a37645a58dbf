charge_amp_gain: open-loop differential gain of charge_amp, its output common mode held by a bench servo
.param vdd=3.3

VDD vdd 0 {vdd}
IIB vdd ib 10u
VCMO vcmo 0 {0.4*vdd}
VRST rst 0 0
VRSTB rstb 0 {vdd}

* inputs at VCMO, driven in antiphase
VINP cip vcmo dc 0 ac 0.5
VINM cim vcmo dc 0 ac 0.5 180

XAMP vdd 0 ib cip cim vop von vcmfb rst rstb vcmo 0 vdd charge_amp

* common-mode servo on the sink gates; the 1 F cap keeps it out of the AC sweep
Bservo servo 0 V = 0.9 + 0.5*tanh(100*((v(vop) + v(von))/2 - v(vcmo)))
Rservo servo vcmfb 1k
Cservo vcmfb 0 1
.nodeset v(vop)=1.32 v(von)=1.32 v(vcmfb)=0.9 v(servo)=0.9

* the next stage's load
CHP vop 0 4p
CHM von 0 4p

.control
set num_threads=1
op
let outcm = (v(vop) + v(von))/2 - v(vcmo)
let outcm_mv = 1e3*outcm
echo "outcm_mv = $&outcm_mv"
ac dec 5 1 10
let gain = db(mag(v(vop) - v(von)))
let gain_db = gain[0]
echo "gain_db = $&gain_db"

* linear output range, where the slope is above half its peak
dc VINP -0.5m 0.5m 2u
let slope = deriv(v(vop) - v(von))
let half = vecmax(slope)/2
meas dc low_in when slope=$&half rise=1
meas dc high_in when slope=$&half fall=last
meas dc vop_low find v(vop) at=low_in
meas dc von_low find v(von) at=low_in
meas dc vop_high find v(vop) at=high_in
meas dc von_high find v(von) at=high_in
let out_high_v = max(vop_high, von_low)
let out_low_v = min(vop_low, von_high)
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
* CPU time for the CI time notes
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

noise_sources: noise of a resistor and the switches against 4kT*Re(Y)
.param vdd=3.3 vddd=1.2
.option gmin=1e-15

VDD vdd 0 {vdd}
Vlo lo 0 0
Btemp kelvin 0 V=temper+273.15

* Each device runs from a source with the AC drive to a sense source at a DC level. H turns the
* sense current into a voltage, so .noise gives the short-circuit current noise.

* rhigh unit of the VCMO divider at its 10 uA
Vr_top r_top 0 dc {0.4*vdd+0.66} ac 1
Vr_sense r_ref r_bot 0
Vr_ref r_ref 0 {0.4*vdd}
XR r_top r_bot 0 rhigh w=1u l=46.6u
Hr r_out 0 Vr_sense 1

* switch halves of the chopper and sample-and-hold, fully on, at VCMO - 0.6 V, VCMO and VCMO + 0.6 V
Vsw_hi sw_hi 0 {vdd}
Vn1_drive n1_in 0 dc {0.4*vdd-0.6} ac 1
Vn1_sense n1_ref n1_out 0
Vn1_ref n1_ref 0 {0.4*vdd-0.6}
XN1 n1_in sw_hi n1_out 0 sg13_hv_nmos w=6u l=0.45u ng=3
Hn1 n1_noise 0 Vn1_sense 1
Vn2_drive n2_in 0 dc {0.4*vdd} ac 1
Vn2_sense n2_ref n2_out 0
Vn2_ref n2_ref 0 {0.4*vdd}
XN2 n2_in sw_hi n2_out 0 sg13_hv_nmos w=6u l=0.45u ng=3
Hn2 n2_noise 0 Vn2_sense 1
Vn3_drive n3_in 0 dc {0.4*vdd+0.6} ac 1
Vn3_sense n3_ref n3_out 0
Vn3_ref n3_ref 0 {0.4*vdd+0.6}
XN3 n3_in sw_hi n3_out 0 sg13_hv_nmos w=6u l=0.45u ng=3
Hn3 n3_noise 0 Vn3_sense 1
Vp1_drive p1_in 0 dc {0.4*vdd} ac 1
Vp1_sense p1_ref p1_out 0
Vp1_ref p1_ref 0 {0.4*vdd}
XP1 p1_in lo p1_out vdd sg13_hv_pmos w=12u l=0.4u ng=5
Hp1 p1_noise 0 Vp1_sense 1
Vp2_drive p2_in 0 dc {0.4*vdd+0.6} ac 1
Vp2_sense p2_ref p2_out 0
Vp2_ref p2_ref 0 {0.4*vdd+0.6}
XP2 p2_in lo p2_out vdd sg13_hv_pmos w=12u l=0.4u ng=5
Hp2 p2_noise 0 Vp2_sense 1

.control
set num_threads=1
set sqrnoise
op
let four_kt = 4*1.380649e-23*v(kelvin)
set four_kt = "$&four_kt"

* the resistor: thermal at 1 MHz, and the excess that its flicker adds at 1 kHz
ac lin 1 1meg 1meg
let g = abs(real(i(vr_sense)))
set g = "$&g"
let r_kohm = 1e-3/g
echo "rhigh_kohm = $&r_kohm"
noise v(r_out) Vr_top lin 1 1meg 1meg
let ratio = onoise_spectrum/($four_kt*$g)
echo "rhigh_thermal_ratio = $&ratio"
noise v(r_out) Vr_top lin 1 1k 1k
let ratio = onoise_spectrum/($four_kt*$g)
echo "rhigh_1khz_ratio = $&ratio"

* the switches at 1 MHz
ac lin 1 1meg 1meg
set switch_plot = $curplot
foreach half n1 n2 n3 p1 p2
  setplot $switch_plot
  let g = abs(real(i(v{$half}_sense)))
  set g = "$&g"
  let ohm = 1/g
  echo "switch_{$half}_ohm = $&ohm"
  noise v({$half}_noise) V{$half}_drive lin 1 1meg 1meg
  let ratio = onoise_spectrum/($four_kt*$g)
  echo "switch_{$half}_ratio = $&ratio"
end
* CPU time for the CI time notes
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

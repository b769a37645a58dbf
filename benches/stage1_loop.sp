* stage1_loop: differential and common-mode loop gain of charge_amp with cmfb

.param vdd=3.3 vddd=1.2
* gain range: 1 joins the high range's Cint halves
.param range=0
.option method=gear reltol=1e-4 gmin=1e-15

* stage one with its bias, bridge and load
.subckt stage1_env vdd vcm rst rstb rng rngb sh shb cip cim vop von sensep sensem exp exm
IBIAS vdd ibias 10u
XBIAS vdd 0 ibias ib_amp ib_cmfb ib_bufp ib_bufm ib_clk vcmo bias
XDCK ib_clk ib_clk 0 0 sg13_hv_nmos w=2u l=1u ng=1

XAMP vdd 0 ib_amp cip cim vop von vcmfb rst rstb vcmo rng rngb charge_amp
* Between resets only Cint holds the sense inputs, so 10 Gohm across each Cint gives the operating
* point the level a reset leaves. Its corner (26 Hz) and noise (1.3 fA/rtHz) lie far below the band.
RDCP cip von 10g
RDCM cim vop 10g
XCMFB vdd 0 ib_cmfb sensep sensem vcmo vcmfb cmfb

CBP1 cip exp 5p
CBP2 cip vcm 5p
CPP cip 0 5p
CTP cip vcm 2.55p
CBM1 cim exm 5p
CBM2 cim vcm 5p
CPM cim 0 5p
CTM cim vcm 2.55p

* The hold path as in the channel: the chopper (straight) and the sample-and-hold into the
* buffers, either tracking (hold capacitors on the outputs through about 1 kohm) or holding
* (outputs loaded by the chopper alone).
XCHOP vdd 0 vop von chp chn vdd 0 chopper
XSH vdd 0 chp chn hp hn sh shb sample_hold
XBUFP vdd 0 ib_bufp hp outp out_buffer
XBUFM vdd 0 ib_bufm hn outm out_buffer
CLOADP outp 0 10p
CLOADM outm 0 10p

* latch input
CLP vop 0 20f
CLM von 0 20f

* the charge held in hold, as 1 Gohm to VCMO: a DC level for the operating point, and nothing above 40 Hz
RHOLDP hp vcmo 1g
RHOLDM hn vcmo 1g
.ends

VDD vdd 0 {vdd}
VVCM vcm_src 0 {0.4*vdd}
RVCM vcm_src vcm 20
CVCM vcm 0 1n
VRST rst_src 0 0
RRST rst_src rst 50
VRSTB rstb_src 0 {vdd}
RRSTB rstb_src rstb 50
VRNG rng 0 {range*vdd}
VRNGB rngb 0 {(1 - range)*vdd}
VSH sh_src 0 {vdd}
RSH sh_src sh 50
VSHB shb_src 0 0
RSHB shb_src shb 50

* a start near VCMO for the operating point
.nodeset v(cip)={0.4*vdd} v(cim)={0.4*vdd} v(vop)={0.4*vdd} v(von)={0.4*vdd}
+ v(cip2)={0.4*vdd} v(cim2)={0.4*vdd} v(vop2)={0.4*vdd} v(von2)={0.4*vdd}

* differential loop and bandwidth
XDM vdd vcm rst rstb rng rngb sh shb cip cim vop von vop von exp exm stage1_env
VEP exp vcm dc 0 ac 0
VEM vcm exm dc 0 ac 0
IINP 0 cip dc 0 ac 0
IINM cim 0 dc 0 ac 0
IOUTN 0 von dc 0 ac 0
IOUTP vop 0 dc 0 ac 0

* CM loop, broken at the CMFB sense gates
XCM vdd vcm rst rstb rng rngb sh shb cip2 cim2 vop2 von2 sensep sensem vcm vcm stage1_env
LBP vop2 sensep 1e12
LBM von2 sensem 1e12
CBP sensep inj 1
CBM sensem inj 1
VINJ inj 0 dc 0 ac 0

.control
set num_threads=1
save v(cip) v(cim) v(vop) v(von) v(vop2) v(von2) v(sensep) v(vdd)
op
set vddv = "$&v(vdd)"

* 0 amplifying and tracking, 1 amplifying and holding, 2 reset and tracking, 3 reset and holding
foreach state 0 1 2 3
  if $state = 0
    alter VRST dc = 0
    alter VRSTB dc = $vddv
    alter VSH dc = $vddv
    alter VSHB dc = 0
  end
  if $state = 1
    alter VSH dc = 0
    alter VSHB dc = $vddv
  end
  if $state = 2
    alter VRST dc = $vddv
    alter VRSTB dc = 0
    alter VSH dc = $vddv
    alter VSHB dc = 0
  end
  if $state = 3
    alter VSH dc = 0
    alter VSHB dc = $vddv
  end

  * The Cint loop has no wire that a bench can cut, so we take the two-port
  * of (CIP-CIM, VON-VOP) from two current injections and use the return ratio
  * of its non-reciprocal part, which is exact for a single loop.
  alter IINP acmag = 0.5
  alter IINM acmag = 0.5
  ac dec 20 1 1g
  set pin = $curplot
  let z11 = v(cip) - v(cim)
  let z21 = v(von) - v(vop)
  alter IINP acmag = 0
  alter IINM acmag = 0
  alter IOUTN acmag = 0.5
  alter IOUTP acmag = 0.5
  ac dec 20 1 1g
  alter IOUTN acmag = 0
  alter IOUTP acmag = 0
  let z11 = {$pin}.z11
  let z21 = {$pin}.z21
  let z12 = v(cip) - v(cim)
  let z22 = v(von) - v(vop)
  let dz = z11*z22 - z12*z21
  let y11 = z22/dz
  let y12 = -z12/dz
  let y21 = -z21/dz
  let y22 = z11/dz
  let tloop = -(y21 - y12)*y12/(y11*y22 - y12*y12)
  let tmag = mag(tloop)
  let tph = cph(tloop)*180/pi
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph at=fc
  * the unwrapped phase can come out a turn away, so it is brought into -180 to 180 degrees
  let pm = 180 + phc - 360*floor((phc + 180)/360)
  let fcm = fc/1e6
  set pm_$state = "$&pm"
  set fc_$state = "$&fcm"
  if $state = 0
    let a0 = mag(y21/y22)
    meas ac adc find a0 at=10
    let gain = 20*log10(adc)
    set gain = "$&gain"
  end

  * CM loop
  alter VINJ acmag = 1
  ac dec 20 1 1g
  alter VINJ acmag = 0
  let tcm = -(v(vop2) + v(von2))/(2*v(sensep))
  let tcmag = mag(tcm)
  let tcph = cph(tcm)*180/pi
  meas ac fcc when tcmag=1 fall=1
  meas ac phcc find tcph at=fcc
  let cmpm = 180 + phcc - 360*floor((phcc + 180)/360)
  let fccm = fcc/1e6
  set cmpm_$state = "$&cmpm"
  set fcc_$state = "$&fccm"
end

* closed-loop bandwidth, amplifying and tracking, excitation through one branch per side
alter VRST dc = 0
alter VRSTB dc = $vddv
alter VSH dc = $vddv
alter VSHB dc = 0
alter VEP acmag = 0.5
alter VEM acmag = 0.5
ac dec 50 1k 100meg
let gcl = mag(v(von) - v(vop))
meas ac gmid find gcl at=10k
let g3 = gmid/sqrt(2)
meas ac fbw when gcl=g3 fall=last
let bw = fbw/1e6

let pm = min(min($pm_0, $pm_1), min($pm_2, $pm_3))
let cm_pm = min(min($cmpm_0, $cmpm_1), min($cmpm_2, $cmpm_3))
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cm_pm"
echo "bw_mhz = $&bw"
echo "gain_db = $gain"
echo "pm_amp_track_deg = $pm_0"
echo "ugf_amp_track_mhz = $fc_0"
echo "cm_pm_amp_track_deg = $cmpm_0"
echo "cm_ugf_amp_track_mhz = $fcc_0"
echo "pm_amp_hold_deg = $pm_1"
echo "ugf_amp_hold_mhz = $fc_1"
echo "cm_pm_amp_hold_deg = $cmpm_1"
echo "cm_ugf_amp_hold_mhz = $fcc_1"
echo "pm_reset_track_deg = $pm_2"
echo "ugf_reset_track_mhz = $fc_2"
echo "cm_pm_reset_track_deg = $cmpm_2"
echo "cm_ugf_reset_track_mhz = $fcc_2"
echo "pm_reset_hold_deg = $pm_3"
echo "ugf_reset_hold_mhz = $fc_3"
echo "cm_pm_reset_hold_deg = $cmpm_3"
echo "cm_ugf_reset_hold_mhz = $fcc_3"
* CPU time for the CI time notes
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

* stage1_loop: differential and common-mode loop gain of charge_amp with cmfb

.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4 gmin=1e-15

* stage one with its bias, bridge and load
.subckt stage1_env vdd vcm rst rstb cip cim vop von sensep sensem exp exm
IBIAS vdd ibias 10u
XBIAS vdd 0 ibias ib_amp ib_cmfb ib_bufp ib_bufm ib_clk vcmo bias
XDBP ib_bufp ib_bufp 0 0 sg13_hv_nmos w=2u l=1u ng=1
XDBM ib_bufm ib_bufm 0 0 sg13_hv_nmos w=2u l=1u ng=1
XDCK ib_clk ib_clk 0 0 sg13_hv_nmos w=2u l=1u ng=1

XAMP vdd 0 ib_amp cip cim vop von vcmfb rst rstb vcmo charge_amp
XCMFB vdd 0 ib_cmfb sensep sensem vcmo vcmfb cmfb

CBP1 cip exp 5p
CBP2 cip vcm 5p
CPP cip 0 5p
CTP cip vcm 2.55p
CBM1 cim exm 5p
CBM2 cim vcm 5p
CPM cim 0 5p
CTM cim vcm 2.55p

* hold cap and latch input
CHP vop 0 4p
CHM von 0 4p
CLP vop 0 20f
CLM von 0 20f
.ends

VDD vdd 0 {vdd}
VVCM vcm_src 0 {0.4*vdd}
RVCM vcm_src vcm 20
CVCM vcm 0 1n
VRST rst_src 0 0
RRST rst_src rst 50
VRSTB rstb_src 0 {vdd}
RRSTB rstb_src rstb 50

* differential loop and bandwidth
XDM vdd vcm rst rstb cip cim vop von vop von exp exm stage1_env
VEP exp vcm dc 0 ac 0
VEM vcm exm dc 0 ac 0
IINP 0 cip dc 0 ac 0
IINM cim 0 dc 0 ac 0
IOUTN 0 von dc 0 ac 0
IOUTP vop 0 dc 0 ac 0

* CM loop, broken at the CMFB sense gates
XCM vdd vcm rst rstb cip2 cim2 vop2 von2 sensep sensem vcm vcm stage1_env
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

* 0 amplifying, 1 reset
foreach mode 0 1
  if $mode = 1
    alter VRST dc = $vddv
    alter VRSTB dc = 0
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
  let pm = 180 + phc
  let fcm = fc/1e6
  set pm_$mode = "$&pm"
  set fc_$mode = "$&fcm"
  if $mode = 0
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
  let cmpm = 180 + phcc
  let fccm = fcc/1e6
  set cmpm_$mode = "$&cmpm"
  set fcc_$mode = "$&fccm"
end

* closed-loop bandwidth, amplifying, excitation through one branch per side
alter VRST dc = 0
alter VRSTB dc = $vddv
alter VEP acmag = 0.5
alter VEM acmag = 0.5
ac dec 50 1k 100meg
let gcl = mag(v(von) - v(vop))
meas ac gmid find gcl at=10k
let g3 = gmid/sqrt(2)
meas ac fbw when gcl=g3 fall=last
let bw = fbw/1e6

let pm = min($pm_0, $pm_1)
let cm_pm = min($cmpm_0, $cmpm_1)
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cm_pm"
echo "bw_mhz = $&bw"
echo "gain_db = $gain"
echo "pm_amp_deg = $pm_0"
echo "pm_reset_deg = $pm_1"
echo "ugf_amp_mhz = $fc_0"
echo "ugf_reset_mhz = $fc_1"
echo "cm_pm_amp_deg = $cmpm_0"
echo "cm_pm_reset_deg = $cmpm_1"
echo "cm_ugf_amp_mhz = $fcc_0"
echo "cm_ugf_reset_mhz = $fcc_1"
.endc
.end

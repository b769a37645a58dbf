* startup: stage-one output common mode after a supply ramp

.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4 gmin=1e-15

* 10 us supply ramp, references and RSTB follow it
VDD vdd 0 pwl(0 0 10u {vdd})
IBIAS vdd ibias 10u
VVCM vcm_src 0 pwl(0 0 10u {0.4*vdd})
RVCM vcm_src vcm 20
CVCM vcm 0 1n
VRST rst_src 0 0
RRST rst_src rst 50
VRSTB rstb_src 0 pwl(0 0 10u {vdd})
RRSTB rstb_src rstb 50

XBIAS vdd 0 ibias ib_amp ib_cmfb ib_bufp ib_bufm ib_clk vcmo bias
XDBP ib_bufp ib_bufp 0 0 sg13_hv_nmos w=2u l=1u ng=1
XDBM ib_bufm ib_bufm 0 0 sg13_hv_nmos w=2u l=1u ng=1
XDCK ib_clk ib_clk 0 0 sg13_hv_nmos w=2u l=1u ng=1
XAMP vdd 0 ib_amp cip cim vop von vcmfb rst rstb vcmo charge_amp
XCMFB vdd 0 ib_cmfb vop von vcmo vcmfb cmfb

* bridge held at VCM
CBP1 cip vcm 5p
CBP2 cip vcm 5p
CPP cip 0 5p
CTP cip vcm 2.55p
CBM1 cim vcm 5p
CBM2 cim vcm 5p
CPM cim 0 5p
CTM cim vcm 2.55p

CHP vop 0 4p
CHM von 0 4p
CLP vop 0 20f
CLM von 0 20f

.control
set num_threads=1
save v(vop) v(von) v(vcmo)
tran 5n 40u
let verr = abs((v(vop) + v(von))/2 - v(vcmo))
meas tran efin find verr at=39.9u
meas tran tset when verr=0.02 fall=last
let startup = tset*1e6
if efin > 0.02
  let startup = 999
end
echo "startup_us = $&startup"
.endc
.end

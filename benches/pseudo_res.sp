* pseudo_res: time constant of the pseudo-resistors across Cint

.param vdd=3.3 vddd=1.2
.option method=gear reltol=1e-4 gmin=1e-15

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VVCM vcm_src 0 {0.4*vdd}
RVCM vcm_src vcm 20
CVCM vcm 0 1n
VRST rst 0 0
VRSTB rstb 0 {vdd}

XBIAS vdd 0 ibias ib_amp ib_cmfb ib_bufp ib_bufm ib_clk vcmo bias
XDBP ib_bufp ib_bufp 0 0 sg13_hv_nmos w=2u l=1u ng=1
XDBM ib_bufm ib_bufm 0 0 sg13_hv_nmos w=2u l=1u ng=1
XDCK ib_clk ib_clk 0 0 sg13_hv_nmos w=2u l=1u ng=1
XAMP vdd 0 ib_amp cip cim vop von vcmfb rst rstb vcmo charge_amp
XCMFB vdd 0 ib_cmfb vop von vcmo vcmfb cmfb

* bridge, one branch per side excited
VEP exp vcm dc 0 ac 0.5
VEM vcm exm dc 0 ac 0.5
CBP1 cip exp 5p
CBP2 cip vcm 5p
CPP cip 0 5p
CTP cip vcm 2.55p
CBM1 cim exm 5p
CBM2 cim vcm 5p
CPM cim 0 5p
CTM cim vcm 2.55p

CHP vop 0 4p
CHM von 0 4p
CLP vop 0 20f
CLM von 0 20f

.control
set num_threads=1
save v(vop) v(von)
* The charge gain is a high-pass whose corner is set by Cint and the
* pseudo-resistors, so tau = 1/(2 pi f3db).
ac dec 20 0.01 100k
let gcl = mag(v(von) - v(vop))
meas ac gmid find gcl at=10k
let g3 = gmid/sqrt(2)
meas ac f3 when gcl=g3 rise=1
let tau = 1e3/(2*pi*f3)
echo "tau_ms = $&tau"
* CPU time for the CI time notes
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

* clkgen: excitation, sample, reset, park and latch clocks from CLK, CALEN and RSTREQ
* RSTREQ asks for stage one's reset at the end of each period in which it is high (every calibration
* period, and one period in each re-centring cycle), and the drivers park before the first period
* after it falls. CALEN gates the latch alone.
.subckt clkgen VDD VSS IB CLK CALEN RSTREQ EX EXB SH SHB RST RSTB PARK PARKB LCLK

* bias
* long channels keep the 4:1 mirrors accurate with the ramp node swinging
XMB0 IB IB VSS VSS sg13_hv_nmos w=8u l=4u ng=5
XMB1 bp IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMB2 bp bp VDD VDD sg13_hv_pmos w=6u l=4u ng=1

* clock input
XMN10 clkb CLK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP10 clkb CLK VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN11 clki clkb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP11 clki clkb VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1

* first delay, D1
* 2.5 uA into 0.36 pF plus wiring reaches the VDD/2 threshold in 250 ns
XMS1P src1p bp VDD VDD sg13_hv_pmos w=6u l=4u ng=1
XMW1P ramp1 clki src1p VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMW1N ramp1 clki src1n VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMS1N src1n IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XC1 ramp1 VSS cap_cmim w=15.5u l=15.5u
XMN12 d1 ramp1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMP12 d1 ramp1 VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XMN13 d1b d1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP13 d1b d1 VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1

* second delay, D2
XMS2P src2p bp VDD VDD sg13_hv_pmos w=6u l=4u ng=1
XMW2P ramp2 d1 src2p VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMW2N ramp2 d1 src2n VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMS2N src2n IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XC2 ramp2 VSS cap_cmim w=15.5u l=15.5u
XMN14 d2 ramp2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMP14 d2 ramp2 VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XMN15 d2b d2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP15 d2b d2 VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1

* CALEN input
XMN16 calenb CALEN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP16 calenb CALEN VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN17 caleni calenb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP17 caleni calenb VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1

* RSTREQ input
XMN18 rreqb RSTREQ VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP18 rreqb RSTREQ VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN19 rreqi rreqb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP19 rreqi rreqb VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1

* CALL flip-flop on RSTREQ, master transparent while D2 is low
XMN20 master d2b rreqi VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP20 master d2 rreqi VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN21 masterb master VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP21 masterb master VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN22 masterf masterb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP22 masterf masterb VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN23 master d2 masterf VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP23 master d2b masterf VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN24 slave d2 masterb VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP24 slave d2b masterb VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN25 call slave VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP25 call slave VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN26 slavef call VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP26 slavef call VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN27 slave d2b slavef VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP27 slave d2 slavef VDD sg13_hv_pmos w=2.5u l=0.4u ng=1

* SHB = (CLK xnor D1) or (CALL and not D2)
* The window from the CLK rise to 0.25 us after a reset period finds stage one in reset, so the
* sample-and-hold keeps the previous sample there. CALL and D2 change only at 0.5 us and 3.0 us,
* 0.25 us from either window's edges, so the gating adds no race.
XMN30 shx clki xorn1 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMN31 xorn1 d1b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMN32 shx clkb xorn2 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMN33 xorn2 d1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP30 xorp clki VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1
XMP31 xorp d1b VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1
XMP32 shx clkb xorp VDD sg13_hv_pmos w=5u l=0.4u ng=1
XMP33 shx d1 xorp VDD sg13_hv_pmos w=5u l=0.4u ng=1
* shx is CLK xnor D1; shxb its complement, the open window
XMN34 shxb shx VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP34 shxb shx VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
* held = not (CALL and not D2)
XMN35 held call heldstack VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMN36 heldstack d2b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP35 held call VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMP36 held d2b VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
* shr = not (open window and held)
XMN37 shr shxb shstack VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMN38 shstack held VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP37 shr shxb VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMP38 shr held VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1

* RSTB = not (CALL and not D1 and not D2)
XMN40 rstr call rststack1 VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMN41 rststack1 d1b rststack2 VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMN42 rststack2 d2b VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMP40 rstr call VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMP41 rstr d1b VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMP42 rstr d2b VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1

* PARKB = not (CALL and not RSTREQ and not D2)
* Calibration periods step the drivers as normal operation does, so the search nulls the charge
* that a reading sees. Only the reset before the first period after RSTREQ falls parks them at VCM,
* after calibration and after each re-centring period alike.
XMN43 parkr call parkstack1 VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMN44 parkstack1 rreqb parkstack2 VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMN46 parkstack2 d2b VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMP43 parkr call VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMP44 parkr d2b VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMP46 parkr rreqb VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1

* EXB before buffering
XMN45 exr d2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP45 exr d2 VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1

* output buffers
* Each pair takes the true output through three inverters and the complement through an
* always-on transmission gate and two inverters, which keeps the two edges within 0.1 ns.

* EX, EXB
XMN50 ex1 exr VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP50 ex1 exr VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN51 ex2 ex1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP51 ex2 ex1 VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1
XMN52 EX ex2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=3
XMP52 EX ex2 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=5
XMN53 ext VDD exr VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP53 ext VSS exr VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN54 exb2 ext VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP54 exb2 ext VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1
XMN55 EXB exb2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=3
XMP55 EXB exb2 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=5

* SH, SHB
XMN60 sh1 shr VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP60 sh1 shr VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN61 sh2 sh1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP61 sh2 sh1 VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1
XMN62 SH sh2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=3
XMP62 SH sh2 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=5
XMN63 sht VDD shr VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP63 sht VSS shr VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN64 shb2 sht VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP64 shb2 sht VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1
XMN65 SHB shb2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=3
XMP65 SHB shb2 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=5

* RST, RSTB
XMN70 rst1 rstr VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP70 rst1 rstr VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN71 rst2 rst1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP71 rst2 rst1 VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1
XMN72 RST rst2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=3
XMP72 RST rst2 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=5
XMN73 rstt VDD rstr VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP73 rstt VSS rstr VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN74 rstb2 rstt VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP74 rstb2 rstt VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1
XMN75 RSTB rstb2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=3
XMP75 RSTB rstb2 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=5

* PARK, PARKB
XMN80 park1 parkr VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP80 park1 parkr VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN81 park2 park1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP81 park2 park1 VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1
XMN82 PARK park2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=3
XMP82 PARK park2 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=5
XMN83 parkt VDD parkr VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP83 parkt VSS parkr VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
XMN84 parkb2 parkt VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP84 parkb2 parkt VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1
XMN85 PARKB parkb2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=3
XMP85 PARKB parkb2 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=5

* LCLK = not CLK, while CALEN is high
* An idle latch keeps its kickback off the stage-one outputs, which would spoil their settling and
* the sample of a re-centring period. CALEN changes at CLK rises, while LCLK is low.
XMN90 lclk1 clkb lclkstack VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMN92 lclkstack caleni VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMP90 lclk1 clkb VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1
XMP92 lclk1 caleni VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1
XMN91 LCLK lclk1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=3
XMP91 LCLK lclk1 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=5
.ends

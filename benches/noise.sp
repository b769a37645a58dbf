noise: input-referred noise estimate of the channel, chopper in one state and sample-and-hold tracking
.param vdd=3.3 vddd=1.2
* gain range: 1 joins the high range's Cint halves
.param range=0

* supplies and references; the references carry the antiphase AC drive for the gain
VDD vdd 0 {vdd}
Vrefp refp_src 0 dc {vdd/2+1} ac 1
Rrefp refp_src vrefp 20
Crefp vrefp 0 1n
Vrefn refn_src 0 dc {vdd/2-1} ac 1 180
Rrefn refn_src vrefn 20
Crefn vrefn 0 1n
Vcm cm_src 0 {vdd/2}
Rcm cm_src vcm 20
Ccm vcm 0 1n
Ibias vdd ibias 10u

.option gmin=1e-15
* Between resets only Cint holds the sense inputs, so 10 Gohm across each Cint gives the operating
* point the level a reset leaves. Its corner (26 Hz) and noise (1.3 fA/rtHz) lie far below the band.
Rdcp cip von 10g
Rdcm cim vop 10g
.nodeset v(cip)=1.2 v(cim)=1.2 v(vop)=1.2 v(von)=1.2

* static controls: VDP high, VDM low, amplifying, chopper straight, tracking, latch precharged
Vhi hi 0 {vdd}
Vlo lo 0 0
Vrng rng 0 {range*vdd}
Vrngb rngb 0 {(1 - range)*vdd}

* sensor bridge at dC = 0.1 pF, so the AC drive gives the gain
Cpp vdp cip 5.05p
Cmp vdm cip 4.95p
Cmm vdm cim 5.05p
Cpm vdp cim 4.95p
Cparp cip 0 5p
Cparm cim 0 5p

Xbias vdd 0 ibias ib_amp ib_cmfb ib_bufp ib_bufm ib_clk vcmo bias
Rclk_load ib_clk 0 50k
XdrvP vdd 0 vrefp vrefn vcm lo lo hi vdp exc_driver
XdrvM vdd 0 vrefp vrefn vcm hi lo hi vdm exc_driver
Xtrim vdd 0 cip cim vdm vcm lo lo lo lo lo lo lo hi trim_bank
Xamp vdd 0 ib_amp cip cim vop von vcmfb lo hi vcmo rng rngb charge_amp
Xcmfb vdd 0 ib_cmfb vop von vcmo vcmfb cmfb
Xlatch vdd 0 vop von lo cmp cmpb strongarm
Xchop vdd 0 vop von chp chn hi lo chopper
Xsh vdd 0 chp chn hp hn hi lo sample_hold
XbufP vdd 0 ib_bufp hp outp out_buffer
XbufM vdd 0 ib_bufm hn outm out_buffer
Cloadp outp 0 10p
Cloadm outm 0 10p

* a quiet buffer alone gives the buffers' own noise
Vquiet quiet 0 dc {0.4*vdd} ac 0
Iquiet vdd ib_quiet 10u
XbufQ vdd 0 ib_quiet quiet outq out_buffer
Cloadq outq 0 10p

.control
set num_threads=1
* power densities, so that every device's contribution keeps its sign
set sqrnoise

* the buffers at 1 kHz, with each device's share in a raw file for noise_split.py
noise v(outq) Vquiet lin 1 1k 1k 1
wrdata noise_buffer.dat onoise_spectrum
write noise_buffer_devices.raw

* gain at 20 kHz: the held output for 0.1 pF of dC with Vex = 1 V
ac lin 1 20k 20k
let gain = mag(v(outp) - v(outm))
wrdata noise_gain.dat gain

* stage one, chopper and switches at the hold capacitors, folded to 1 kHz by noise_post.py
noise v(hp,hn) Vrefp dec 20 1k 10g 1
* a sweep leaves its integrated plot current, and the spectrum is the one before
setplot previous
wrdata noise_hold.dat onoise_spectrum
write noise_hold_devices.raw
* CPU time for the CI time notes
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

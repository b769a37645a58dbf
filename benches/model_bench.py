"""Model bench: block simulations that give the model its parameters at one corner in both gain ranges,
and short channel transients at each range's full scale that the model's sensitivity is held against
(left out with --blocks). With --offsets it runs only the decks of the offsets that calibration
leaves, once per mismatch sample."""
import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import cv_model  # noqa: E402
import transfer_post  # noqa: E402
from measure import MeasureError, crossings, read_wrdata, value_at  # noqa: E402

# the drawn cells come from $SIGNOFF_NETLIST, every other cell from its schematic
DRAWN_CELLS = ("charge_amp", "cmfb", "chopper")
SCHEMATIC_CELLS = ["bias", "exc_driver", "sample_hold", "out_buffer", "strongarm", "trim_bank", "clkgen",
                   "level_up", "level_down", "cv_channel"]
PARAMETER_FILE = "model_parameters.json"
TRANSFER_DECK = ROOT / "benches" / "transfer.sp"
WORKERS = 2

# charge_amp's RNG and RNGB in each range
RANGE_PINS = {cv_model.LOW: ("lo", "hi"), cv_model.HIGH: ("hi", "lo")}


STAGE_ONE = """model_stage1: capacitances, gains and noise of charge_amp with cmfb in the channel's load, in one range
.include @HEADER@
.include @CELLS@
.option gmin=1e-15
* a start near VCMO for the operating point
.nodeset v(cip)={0.4*vdd} v(cim)={0.4*vdd} v(vop)={0.4*vdd} v(von)={0.4*vdd}

VDD vdd 0 {vdd}
Ibias vdd ibias 10u
Vhi hi 0 {vdd}
Vlo lo 0 0
Vcm cm 0 {vdd/2}

* antiphase excitation about VCM
Vexp exp cm dc 0 ac 0
Vexm exm cm dc 0 ac 0 180

* bridge at dC = 0.1 pF
Cpp exp cip 5.05p
Cmp exm cip 4.95p
Cmm exm cim 5.05p
Cpm exp cim 4.95p
Cparp cip 0 5p
Cparm cim 0 5p

* stage one and its loads: amplifying in the deck's range, code 128, chopper straight, tracking
Xbias vdd 0 ibias ib_amp ib_cmfb ib_bufp ib_bufm ib_clk vcmo bias
Rclk_load ib_clk 0 50k
Xtrim vdd 0 cip cim exm cm lo lo lo lo lo lo lo hi trim_bank
Xamp vdd 0 ib_amp cip cim vop von vcmfb lo hi vcmo @RNG@ @RNGB@ charge_amp
* Between resets only Cint holds the sense inputs, so 10 Gohm across each Cint gives the operating
* point the level a reset leaves. Its corner (26 Hz) and noise (1.3 fA/rtHz) lie far below the band.
Rdcp cip von 10g
Rdcm cim vop 10g
Xcmfb vdd 0 ib_cmfb vop von vcmo vcmfb cmfb
Xlatch vdd 0 vop von lo cmp cmpb strongarm
Xchop vdd 0 vop von chp chn hi lo chopper
Xsh vdd 0 chp chn hp hn hi lo sample_hold
XbufP vdd 0 ib_bufp hp outp out_buffer
XbufM vdd 0 ib_bufm hn outm out_buffer
Cloadp outp 0 10p
Cloadm outm 0 10p

* test currents of the two-port (CIP-CIM, VON-VOP)
Iinp 0 cip dc 0 ac 0
Iinm cim 0 dc 0 ac 0
Ioutn 0 von dc 0 ac 0
Ioutp vop 0 dc 0 ac 0

.control
set num_threads=1
op
let offset_mv = 1e3*(v(vop) - v(von))
echo "offset_out_mv = $&offset_mv"

* two-port from two current injections, as in the stage-one loop bench
alter Iinp acmag = 0.5
alter Iinm acmag = 0.5
ac dec 10 10 10meg
set pin = $curplot
let z11 = v(cip) - v(cim)
let z21 = v(von) - v(vop)
alter Iinp acmag = 0
alter Iinm acmag = 0
alter Ioutn acmag = 0.5
alter Ioutp acmag = 0.5
ac dec 10 10 10meg
alter Ioutn acmag = 0
alter Ioutp acmag = 0
let z11 = {$pin}.z11
let z21 = {$pin}.z21
let z12 = v(cip) - v(cim)
let z22 = v(von) - v(vop)
let dz = z11*z22 - z12*z21
let y11 = z22/dz
let y12 = -z12/dz
let y21 = -z21/dz
let y22 = z11/dz
let omega = 2*pi*real(frequency)
let cfb = -imag(y12)/omega
let cnode = imag(y11)/omega
let aol = mag(y21/y22)
meas ac cint find cfb at=20k
meas ac ctotal find cnode at=20k
meas ac a0 find aol at=10
let cint_pf = 1e12*cint
let csense_pf = 1e12*(ctotal - cint)
echo "cint_pf = $&cint_pf"
echo "csense_pf = $&csense_pf"
echo "open_loop_gain = $&a0"

* closed loop from the excitation, per pF of dC with Vex = 1 V
alter Vexp acmag = 1
alter Vexm acmag = 1
ac dec 20 1k 100meg
let gcl = mag(v(von) - v(vop))/0.1
meas ac gmid find gcl at=20k
let g3 = gmid/sqrt(2)
meas ac fcl when gcl=g3 fall=last
echo "stage1_v_per_pf = $&gmid"
echo "closed_loop_hz = $&fcl"

* output noise density of stage one
noise v(von,vop) Vexp dec 20 1k 100meg
setplot previous
wrdata @NOISE@ onoise_spectrum
.endc
.end
"""

CAPACITORS = """model_caps: trim bank and hold capacitors at the corner
.include @HEADER@
.include @CELLS@

VDD vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* arm P of the bank at codes 128 and 129, bottom plates on sensing sources
Vcip cip 0 dc {0.4*vdd} ac 1
Vcim cim 0 {0.4*vdd}
Vvcm vcm 0 {vdd/2}
Vvdm128 vdm128 0 {vdd/2-1}
Vvdm129 vdm129 0 {vdd/2-1}
Xtrim128 vdd 0 cip cim vdm128 vcm lo lo lo lo lo lo lo hi trim_bank
Xtrim129 vdd 0 cip cim vdm129 vcm hi lo lo lo lo lo lo hi trim_bank

* a hold node in hold, driven from outside
Vheld held 0 dc {0.4*vdd} ac 1
Vin in 0 {0.4*vdd}
Xsh vdd 0 in in held held_n lo hi sample_hold
Rheld_n held_n 0 1g

.control
set num_threads=1
ac lin 1 20k 20k
let omega = 2*pi*20e3
let bank_pf = 1e12*mag(i(Vvdm128))/omega
let trim_lsb_ff = 1e15*(mag(i(Vvdm129)) - mag(i(Vvdm128)))/omega
let hold_pf = 1e12*mag(i(Vheld))/omega
echo "bank_pf = $&bank_pf"
echo "trim_lsb_ff = $&trim_lsb_ff"
echo "hold_pf = $&hold_pf"
.endc
.end
"""

SAMPLE_HOLD = """model_sample_hold: chopper and sample-and-hold in the channel's timing, four held levels
.include @HEADER@
.include @CELLS@
.param level=0.3

VDD vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias vdd 0 ibias ib_amp ib_cmfb ib_bufp ib_bufm ib_clk vcmo bias
Rclk_load ib_clk 0 50k
Ramp_load ib_amp 0 50k
Rcmfb_load ib_cmfb 0 50k

* stage one as a bench source: a square wave of +-level that flips at the excitation edges
* (0.5 us after each tracking window opens) and steps to -level after 5 us
Bsig sig 0 V = (time < 5u ? {level} : -{level}) * (time > 0.5u && time < 3u || time > 5.5u && time < 8u ? 1 : -1)
Bop vop_src 0 V = v(vcmo) + 0.5*v(sig)
Bon von_src 0 V = v(vcmo) - 0.5*v(sig)
Rop vop_src vop 100
Ron von_src von 100
Cop vop 0 12.2p
Con von 0 12.2p

* chopper follows the excitation, tracking windows 0-0.25 us and 2.5-2.75 us of each period
Vex ex 0 pwl(0 0 0.5u 0 0.502u {vdd} 3u {vdd} 3.002u 0 5.5u 0 5.502u {vdd} 8u {vdd} 8.002u 0)
Bexb exb 0 V = {vdd} - v(ex)
Vsh sh 0 pwl(0 {vdd} 0.25u {vdd} 0.252u 0 2.5u 0 2.502u {vdd} 2.75u {vdd} 2.752u 0
+ 5u 0 5.002u {vdd} 5.25u {vdd} 5.252u 0 7.5u 0 7.502u {vdd} 7.75u {vdd} 7.752u 0)
Bshb shb 0 V = {vdd} - v(sh)

Xchop vdd 0 vop von chp chn ex exb chopper
Xsh vdd 0 chp chn hp hn sh shb sample_hold
XbufP vdd 0 ib_bufp hp outp out_buffer
XbufM vdd 0 ib_bufm hn outm out_buffer
Cloadp outp 0 10p
Cloadm outm 0 10p

.control
set num_threads=1
tran 1n 10u 0 2n
wrdata sample_hold.dat v(hp) v(hn) v(outp) v(outm)
.endc
.end
"""

BUFFER = """model_buffer: out_buffer follower into 10 pF, gain, bandwidth and noise
.include @HEADER@
.include @CELLS@

VDD vdd 0 {vdd}
Ib vdd ib 10u
Vin in 0 dc {0.4*vdd} ac 1
Xbuf vdd 0 ib in out out_buffer
Cload out 0 10p

.control
set num_threads=1
ac dec 20 100 100meg
let gain = mag(v(out))
meas ac g1k find gain at=1k
let g3 = g1k/sqrt(2)
meas ac f3 when gain=g3 fall=last
echo "buffer_gain = $&g1k"
echo "buffer_hz = $&f3"
* 100 Hz to 10 kHz, ten points a decade: index 10 is 1 kHz
noise v(out) Vin dec 10 100 10k
setplot previous
let density = 1e9*onoise_spectrum[10]
echo "buffer_nv_rthz = $&density"
.endc
.end
"""

DRIVER = """model_driver: excitation drivers into the bridge, levels before each sample
.include @HEADER@
.include @CELLS@

VDD vdd 0 {vdd}
Vrefp refp_src 0 {vdd/2+1}
Rrefp refp_src vrefp 20
Crefp vrefp 0 1n
Vrefn refn_src 0 {vdd/2-1}
Rrefn refn_src vrefn 20
Crefn vrefn 0 1n
Vcm cm_src 0 {vdd/2}
Rcm cm_src vcm 20
Ccm vcm 0 1n
Vpark park 0 0
Vparkb parkb 0 {vdd}

* EX: first rise at 0.5 us, 200 kHz
Vex ex 0 pulse(0 {vdd} 0.5u 2n 2n 2.498u 5u)
Bexb exb 0 V = {vdd} - v(ex)
XdrvP vdd 0 vrefp vrefn vcm exb park parkb vdp exc_driver
XdrvM vdd 0 vrefp vrefn vcm ex park parkb vdm exc_driver

* bridge and trim bank as the drivers see them, sense inputs at VCMO
Vsense sense 0 {0.4*vdd}
Cbridgep vdp sense 10.3p
Cbridgem vdm sense 10.3p
Cbankm vdm sense 2.56p

.control
set num_threads=1
tran 2n 10.5u 0 2n
* levels 0.25 us before the edges at 5.5 us and 8 us, where the held samples are taken
let vdp_high = v(vdp)[length(time)-1]
meas tran vdp_lo find v(vdp) at=5.25u
meas tran vdp_hi find v(vdp) at=7.75u
meas tran vdm_hi find v(vdm) at=5.25u
meas tran vdm_lo find v(vdm) at=7.75u
let vex = 0.25*(vdp_hi - vdp_lo + vdm_hi - vdm_lo)
echo "vex_v = $&vex"
.endc
.end
"""

LATCH = """model_latch: StrongARM threshold from a slow differential ramp, up and down
.include @HEADER@
.include @CELLS@

VDD vdd 0 {vdd}
* evaluates from 50 ns in each 100 ns period
Vclk clk 0 pulse(0 {vdd} 49n 1n 1n 48n 100n)
* centre +-span over one ramp time each way, about VCMO
Vdiff diff 0 pwl(0 @LOW@ @RAMP@ @HIGH@ @END@ @LOW@)
Binp inp 0 V = {0.4*vdd} + 0.5*v(diff)
Binn inn 0 V = {0.4*vdd} - 0.5*v(diff)
Xlatch vdd 0 inp inn clk q qb strongarm
Cq q 0 10f
Cqb qb 0 10f

.control
set num_threads=1
tran 1n @END@ 0 1n
wrdata @DATA@ v(clk) v(diff) v(q)
.endc
.end
"""

RELEASE = """model_release: stage one's output when the latch decides, 2.25 us after a calibration reset
.include @HEADER@
.include @CELLS@
.nodeset v(cip)={0.4*vdd} v(cim)={0.4*vdd} v(vop)={0.4*vdd} v(von)={0.4*vdd}

VDD vdd 0 {vdd}
Ibias vdd ibias 10u
Vhi hi 0 {vdd}
Vlo lo 0 0
Vcm cm 0 {vdd/2}

* bridge, parasitics and mid-code bank as plain capacitors with the drivers still: calibration nulls
* what the excitation moves, so only stage one's own level is wanted here
Cbridgep cm cip 10p
Cbridgem cm cim 10p
Cbankp cm cip 2.56p
Cbankm cm cim 2.56p
Cparp cip 0 5p
Cparm cim 0 5p

* calibration timing: reset released and the hold taken at 0.25 us, the chopper swaps at 0.5 us, the
* latch decides at 2.5 us
Vrst rst 0 pwl(0 {vdd} 0.25u {vdd} 0.252u 0)
Brstb rstb 0 V = {vdd} - v(rst)
Vsh sh 0 pwl(0 {vdd} 0.25u {vdd} 0.252u 0)
Bshb shb 0 V = {vdd} - v(sh)
Vex ex 0 pwl(0 0 0.5u 0 0.502u {vdd})
Bexb exb 0 V = {vdd} - v(ex)

Xbias vdd 0 ibias ib_amp ib_cmfb ib_bufp ib_bufm ib_clk vcmo bias
Rclk_load ib_clk 0 50k
Xamp vdd 0 ib_amp cip cim vop von vcmfb rst rstb vcmo 0 vdd charge_amp
Xcmfb vdd 0 ib_cmfb vop von vcmo vcmfb cmfb
Xlatch vdd 0 vop von lo cmp cmpb strongarm
Xchop vdd 0 vop von chp chn ex exb chopper
Xsh vdd 0 chp chn hp hn sh shb sample_hold
XbufP vdd 0 ib_bufp hp outp out_buffer
XbufM vdd 0 ib_bufm hn outm out_buffer
Cloadp outp 0 10p
Cloadm outm 0 10p

.control
set num_threads=1
tran 1n 2.5u 0 5n
wrdata release.dat v(vop) v(von)
.endc
.end
"""

def defined_cells(netlist):
    """Names of the subcircuits that a netlist defines, in lower case."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{netlist}: {error}") from None
    return {name.lower() for name in re.findall(r"^[ \t]*\.subckt[ \t]+(\S+)", text, re.M | re.I)}


def write_cells(folder, netlist):
    """One include file: the drawn cells from the sign-off's netlist, and the schematic of every cell it
    does not define."""
    defined = defined_cells(netlist)
    missing = [cell for cell in DRAWN_CELLS if cell not in defined]
    if missing:
        raise MeasureError(f"{netlist} defines no {', '.join(missing)}; the bench's cell list must name "
                           f"{', '.join(DRAWN_CELLS)}")
    lines = [f".include {netlist}"]
    lines += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in SCHEMATIC_CELLS if cell not in defined]
    path = folder / "model_cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# the channel runs: -FS from the park of the first normal period, +FS from the transfer deck's second
# step, read as that deck reads it and cut after the step's last held phase
CHANNEL_MIX = "Vmixp mixp 0 pwl(0 0.5 6.15u 0.5 6.22u 0 18.5u 0 18.9u 1)"
CHANNEL_STOP = "tran 2n 31.1u 0 5n uic"


def channel_file(gain_range):
    return f"model_channel{cv_model.SUFFIX[gain_range]}.dat"


def channel_deck(transfer, gain_range):
    """The transfer deck for one range at -FS and +FS, with its cell include taken out and the corner's
    header and the model's cells included ahead of its control section, so that the corner's parameters
    win over the deck's own defaults. A deck whose lines are not the ones expected raises.

    The open-loop sweep stays, although the model does not read it: without it the run at tt and
    -300 fF stopped with "timestep too small" at 4 us.
    """
    lines = transfer.splitlines()

    def find(pattern, what):
        found = [index for index, line in enumerate(lines) if re.fullmatch(pattern, line.strip(), re.I)]
        if len(found) != 1:
            raise MeasureError(f"transfer deck: {len(found)} lines of {what}, expected one")
        return found[0]

    include = find(r"\.include\s+\S*cv_channel\.spice", "the cv_channel include")
    setting = find(r"\.param\s+range\s*=\s*\S+", "the range parameter")
    mix = find(r"Vmixp\s+mixp\s+0\s+pwl\(0 0\.5 6\.15u 0\.5 6\.22u 0 18\.5u 0 18\.9u 0\.25 .*", "the dC steps")
    stop = find(r"tran\s+2n\s+\S+\s+0\s+5n\s+uic", "the transient")
    wave = find(r"wrdata\s+transfer\.dat\s+.*", "the transient's wrdata")
    gain = find(r"wrdata\s+stage1_gain\.dat\s+.*", "the open-loop sweep's wrdata")
    control = find(r"\.control", ".control")
    if include > control:
        raise MeasureError("transfer deck: the cv_channel include stands inside the control section")
    mix_end = mix + 1
    while mix_end < len(lines) and lines[mix_end].startswith("+"):
        mix_end += 1
    if not lines[mix_end - 1].rstrip().endswith(")"):
        raise MeasureError("transfer deck: the dC steps do not end their PWL")

    # edits from the last line up, so that the earlier indices hold
    suffix = cv_model.SUFFIX[gain_range]
    edits = {include: (include + 1, []), setting: (setting + 1, [f".param range={gain_range}"]),
             mix: (mix_end, [CHANNEL_MIX]), stop: (stop + 1, [CHANNEL_STOP]),
             wave: (wave + 1, [lines[wave].replace("transfer.dat", channel_file(gain_range), 1)]),
             gain: (gain + 1, [lines[gain].replace("stage1_gain.dat", f"model_gain{suffix}.dat", 1)]),
             control: (control + 1, ["* corner and cells", ".include @HEADER@", ".include @CELLS@", "",
                                     lines[control]])}
    for index in sorted(edits, reverse=True):
        end, replacement = edits[index]
        lines[index:end] = replacement
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text, header, cells):
    """Write one deck, run it in batch mode and return its log; a failed run raises."""
    deck = folder / f"{name}.sp"
    deck.write_text(text.replace("@HEADER@", str(header)).replace("@CELLS@", str(cells)).replace("$ROOT", str(ROOT)))
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.is_file() else ""
    # ngspice reports a failed gmin or source stepping as a warning and goes on to a transient
    # operating point, which is a valid run
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|timestep too small", text, re.M | re.I):
        raise MeasureError(f"{deck.name}: ngspice failed (exit {result.returncode}), see {log.name}")
    return text


def setting(name):
    """One of the values that signoff sets for a run; a missing or empty one raises."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"{name} is not set; the bench runs under signoff")
    return value


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {text} is not finite")
    return value


def figures(log, names):
    """The "name = number" lines of a log, for the names asked; a missing or garbled one raises."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise MeasureError(f"{name} missing from the log")
        found[name] = number(match[1], name)
    return found


def stage_one_noise(path, beta, closed_loop_hz):
    """White density and flicker corner of stage one, referred to its input, fitted to the output
    density between 20 and 200 kHz after the noise gain and the closed-loop pole are taken out."""
    wave = read_wrdata(path, ["noise"])
    points = [(f, s * s * beta * beta * (1 + (f / closed_loop_hz) ** 2))
              for f, s in zip(wave["time"], wave["noise"]) if 20e3 <= f <= 200e3]
    if len(points) < 4:
        raise MeasureError(f"{path}: too few noise points between 20 and 200 kHz")
    # least squares of en^2 = white + white*corner/f in x = 1/f
    count = len(points)
    mean_x = sum(1 / f for f, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = (sum((1 / f - mean_x) * (y - mean_y) for f, y in points)
             / sum((1 / f - mean_x) ** 2 for f, _ in points))
    white = mean_y - slope * mean_x
    if white <= 0:
        raise MeasureError(f"{path}: no white floor in the stage-one noise")
    return math.sqrt(white), max(slope / white, 0.0)


def sample_hold_levels(path):
    """Held differential levels of the sample-and-hold deck, at the hold nodes and at the buffer outputs.

    Each hold is read 50 ns before the next tracking window. The holds after 2.5 us (+level) and 7.5 us
    (-level) give the gains, the droop is taken over the first of them, and the offsets come from the
    means of all four holds, whose chopper states and signs cancel the signal as a reading does.
    """
    wave = read_wrdata(path, ["hp", "hn", "outp", "outm"])
    time = wave["time"]

    def held(node_p, node_n, when):
        return value_at(time, wave[node_p], when) - value_at(time, wave[node_n], when)

    reads = (2.45e-6, 4.95e-6, 7.45e-6, 9.95e-6)
    hold = [held("hp", "hn", when) for when in reads]
    out = [held("outp", "outm", when) for when in reads]
    if hold[1] - hold[3] <= 0:
        raise MeasureError(f"{path}: the held levels do not follow the input's sign")
    levels = {"high": hold[1], "low": hold[3], "droop": hold[1] - held("hp", "hn", 2.8e-6),
              "hold_offset": sum(hold) / 4}
    levels["buffer_gain"] = (out[1] - out[3]) / (hold[1] - hold[3])
    levels["buffer_offset"] = sum(out) / 4 - levels["buffer_gain"] * levels["hold_offset"]
    return levels


def release_level(path, when=2.45e-6):
    """Stage one's differential output VOP - VON just before the latch decides."""
    wave = read_wrdata(path, ["vop", "von"])
    return value_at(wave["time"], wave["vop"], when) - value_at(wave["time"], wave["von"], when)


def latch_offset(path):
    """Differential input at which the latch's decisions change, mean of the up and down ramps."""
    wave = read_wrdata(path, ["clk", "diff", "q"])
    time = wave["time"]
    level = 0.5 * max(wave["clk"])
    decisions = []
    for fall in crossings(time, wave["clk"], level, rising=False):
        if fall - 5e-9 > time[0]:
            decisions.append((fall, value_at(time, wave["diff"], fall - 40e-9),
                              value_at(time, wave["q"], fall - 5e-9) > level))
    up = [diff for (_, diff, q), (_, _, q_before) in zip(decisions[1:], decisions) if q and not q_before]
    down = [diff for (_, diff, q), (_, _, q_before) in zip(decisions[1:], decisions) if q_before and not q]
    if not up or not down:
        raise MeasureError(f"{path}: the latch never changed its decision")
    return 0.5 * (up[0] + down[0])


def latch_threshold(folder, header, cells):
    """The latch's threshold in V: a coarse ramp of +-24 mV finds it, and a fine one of +-3 mV around
    that result, 0.2 mV a decision, measures it."""
    centre = 0.0
    for name, span, ramp in (("model_latch_coarse", 24e-3, 2e-6), ("model_latch", 3e-3, 3e-6)):
        deck = (LATCH.replace("@LOW@", f"{centre - span:.6e}").replace("@HIGH@", f"{centre + span:.6e}")
                .replace("@RAMP@", f"{ramp:.6e}").replace("@END@", f"{2 * ramp:.6e}")
                .replace("@DATA@", f"{name}.dat"))
        run_deck(folder, name, deck, header, cells)
        centre = latch_offset(folder / f"{name}.dat")
    return centre


def channel_sensitivity(folder, gain_range):
    """Sensitivity of the transistor-level channel in one range from its run at -FS and +FS, in V/pF."""
    runs = transfer_post.measure_file(folder / channel_file(gain_range))
    full_scale = cv_model.FULL_SCALE_PF[gain_range]
    found = sorted(runs)
    if len(found) != 2 or any(abs(abs(delta) - full_scale) > 1e-6 for delta in found):
        raise MeasureError(f"{channel_file(gain_range)}: steps of dC at {found} pF, expected -{full_scale:g} and "
                           f"+{full_scale:g}")
    return (runs[found[1]][0] - runs[found[0]][0]) / (2 * full_scale)


def block_offsets(folder, header, cells):
    """Offsets that calibration leaves, in mV: the latch's threshold and stage one's level after a
    calibration reset, which the search sees, and the hold capacitors' and buffers' after the chopper,
    which the reading keeps. The sample-and-hold deck's levels come back too, for its gain."""
    latch = latch_threshold(folder, header, cells)
    run_deck(folder, "model_release", RELEASE, header, cells)
    release = release_level(folder / "release.dat")
    run_deck(folder, "model_sample_hold", SAMPLE_HOLD, header, cells)
    levels = sample_hold_levels(folder / "sample_hold.dat")
    offsets = {
        "latch_offset_mv": 1e3 * latch,
        "stage1_release_mv": 1e3 * release,
        "hold_offset_mv": 1e3 * levels["hold_offset"],
        "buffer_offset_mv": 1e3 * levels["buffer_offset"],
    }
    return offsets, levels


def stage_one(folder, header, cells, gain_range):
    """Stage one's fields of the model in one range, and its small-signal gain per pF of dC."""
    suffix = cv_model.SUFFIX[gain_range]
    noise = f"stage1_noise{suffix}.dat"
    rng, rngb = RANGE_PINS[gain_range]
    deck = STAGE_ONE.replace("@RNG@", rng).replace("@RNGB@", rngb).replace("@NOISE@", noise)
    log = run_deck(folder, f"model_stage1{suffix}", deck, header, cells)
    stage = figures(log, ["offset_out_mv", "cint_pf", "csense_pf", "open_loop_gain", "stage1_v_per_pf",
                          "closed_loop_hz"])
    beta = cv_model.feedback_factor(stage["cint_pf"], stage["csense_pf"])
    white, corner = stage_one_noise(folder / noise, beta, stage["closed_loop_hz"])
    fields = {
        "cint_pf": stage["cint_pf"],
        "csense_pf": stage["csense_pf"],
        "open_loop_gain": stage["open_loop_gain"],
        "closed_loop_hz": stage["closed_loop_hz"],
        "stage1_offset_mv": stage["offset_out_mv"],
        "white_nv_rthz": 1e9 * white,
        "flicker_corner_hz": corner,
    }
    return fields, stage["stage1_v_per_pf"]


def printed_figures(summaries, stage_gains, buffer_gain, transistors=None):
    """The bench's figures as (name, value) pairs: the low range's, then the high range's with the suffix
    _r2, each led by its agreement with the transistors where the channel ran."""
    lines = []
    for gain_range in cv_model.GAIN_RANGES:
        suffix = cv_model.SUFFIX[gain_range]
        summary = summaries[gain_range]
        if transistors is not None:
            channel = transistors[gain_range]
            error = 100 * abs(summary["sensitivity_v_per_pf"] - channel) / channel
            lines += [(f"sensitivity_error{suffix}_pct", error), (f"transistor_sensitivity_v_per_pf{suffix}", channel)]
        lines += [(name + suffix, value) for name, value in summary.items()]
        lines.append((f"stage1_small_signal_v_per_pf{suffix}", stage_gains[gain_range]))
        if gain_range == cv_model.LOW:
            lines.append(("buffer_out_gain", buffer_gain))
    return lines


def main():
    modes = {(): "model", ("--blocks",): "blocks", ("--offsets",): "offsets"}
    mode = modes.get(tuple(sys.argv[1:]))
    if mode is None:
        raise MeasureError(f"unknown arguments {' '.join(sys.argv[1:])}; the bench takes --blocks or --offsets")
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER"))
    temp_c = number(setting("SIGNOFF_TEMP"), "SIGNOFF_TEMP") if mode != "offsets" else None
    cells = write_cells(folder, Path(setting("SIGNOFF_NETLIST")))

    if mode == "offsets":
        offsets, levels = block_offsets(folder, header, cells)
        for name, value in offsets.items():
            print(f"{name} = {value:.5g}")
        search = cv_model.search_offset_mv(offsets["latch_offset_mv"], offsets["stage1_release_mv"])
        read = levels["buffer_gain"] * offsets["hold_offset_mv"] + offsets["buffer_offset_mv"]
        print(f"search_offset_mv = {search:.5g}")
        print(f"read_offset_mv = {read:.5g}")
        return

    # channel decks first, so that a changed transfer deck stops the bench before any run
    decks = {}
    if mode == "model":
        transfer = TRANSFER_DECK.read_text()
        decks = {f"model_channel{cv_model.SUFFIX[gain_range]}": channel_deck(transfer, gain_range)
                 for gain_range in cv_model.GAIN_RANGES}

    # block decks two at a time, the offsets' chain beside stage one in both ranges and the rest
    with ThreadPoolExecutor(WORKERS) as pool:
        blocks = pool.submit(block_offsets, folder, header, cells)
        stages = {gain_range: pool.submit(stage_one, folder, header, cells, gain_range)
                  for gain_range in cv_model.GAIN_RANGES}
        caps = pool.submit(lambda: figures(run_deck(folder, "model_caps", CAPACITORS, header, cells),
                                           ["bank_pf", "trim_lsb_ff", "hold_pf"]))
        buffer = pool.submit(lambda: figures(run_deck(folder, "model_buffer", BUFFER, header, cells),
                                             ["buffer_gain", "buffer_hz", "buffer_nv_rthz"]))
        driver = pool.submit(lambda: figures(run_deck(folder, "model_driver", DRIVER, header, cells), ["vex_v"]))
    offsets, levels = blocks.result()
    caps, buffer, driver = caps.result(), buffer.result(), driver.result()
    stages = {gain_range: future.result() for gain_range, future in stages.items()}

    measured = {
        "vex_v": driver["vex_v"],
        "sample_hold_gain": (levels["high"] - levels["low"]) / 0.6,
        "hold_pf": caps["hold_pf"],
        "droop_mv": 1e3 * levels["droop"],
        "buffer_gain": buffer["buffer_gain"],
        "buffer_hz": buffer["buffer_hz"],
        "buffer_nv_rthz": buffer["buffer_nv_rthz"],
        **offsets,
        "trim_lsb_ff": caps["trim_lsb_ff"],
        "bank_pf": caps["bank_pf"],
        "temp_c": temp_c,
    }
    for gain_range, (fields, _) in stages.items():
        measured.update({name + cv_model.SUFFIX[gain_range]: value for name, value in fields.items()})
    path = folder / PARAMETER_FILE
    path.write_text(json.dumps({name: measured[name] for name in cv_model.PARAMETERS}, indent=1) + "\n")
    parameters = cv_model.load_parameters(path)
    summaries = {gain_range: cv_model.evaluate(parameters, gain_range) for gain_range in cv_model.GAIN_RANGES}
    stage_gains = {gain_range: gain for gain_range, (_, gain) in stages.items()}

    # the channel runs are most of the bench's time, so they go two at a time, one thread each
    transistors = None
    if mode == "model":
        with ThreadPoolExecutor(WORKERS) as pool:
            list(pool.map(lambda name: run_deck(folder, name, decks[name], header, cells), decks))
        transistors = {gain_range: channel_sensitivity(folder, gain_range) for gain_range in cv_model.GAIN_RANGES}

    for name, value in printed_figures(summaries, stage_gains, levels["buffer_gain"], transistors):
        print(f"{name} = {value:.4g}" if name.startswith("sensitivity_error") else f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.2f} s")
    except (MeasureError, cv_model.ParameterError, OSError, KeyError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)

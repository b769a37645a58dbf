"""dc_hold: where stage one's wave centre and its sense inputs' level settle under the re-centring.

Stage one runs alone at a sustained dC of plus and minus the range's full scale (0.3 or 0.6 pF) with
15 pA injected into one sense input.
Each run starts centred from a parked reset, is pushed off by a charge pulse, goes through one
re-centring, is pushed the other way and goes through a second one. Each re-centring maps the
centre before it onto the centre before the next one, one cycle of the product's re-centring later,
and the equilibrium is the fixed point of that map."""
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, gain_range as run_range, read_wrdata, span_above, value_at  # noqa: E402
from model_bench import figures, number, run_deck, setting, write_cells  # noqa: E402

RTL = ROOT / "rtl" / "sar_cal.sv"
PERIOD = 5e-6
FIRST_EDGE = 1e-6
FULL_SCALE_PF = (0.3, 0.6)
LEAK = 15e-12
PERIODS = 11

# period numbers of the run: stage one is in reset from the start to 0.25 us into period 1, and
# again from 3.0 us into each re-centring period; each round is a push 1.5 us into the period before
# the re-centring, and a window of periods after it whose centres give the new start and the rate
RESET_PERIODS = (0,)
RECENTRINGS = (2, 7)
BEFORE = ((1,), (6,))
AFTER = ((3, 4, 5), (8, 9, 10))
PUSHES = (1, 6)

# the push: 60 fC differential per 0.6 pF of Cint moves the centre by about 100 mV a side, 2 pC common
# the inputs by about 100 mV
PUSH_DIFFERENTIAL = 60e-15
PUSH_COMMON = 2e-12
PUSH_TIME = 100e-9

# instants of a period at which the wave's two levels are read, each 1.95 us after its edge and
# clear of the sample-and-hold's windows
HIGH_AT = 2.45e-6
LOW_AT = 4.95e-6

SIGNALS = ["vop", "von", "cip", "cim", "hp", "hn"]


# supplies and references from 0 V in 0.5 us, and stage one with its bias and drivers, shared with
# the long run
SUPPLIES = """VDD vdd 0 pwl(0 0 0.5u {vdd})
Vrefp refp_src 0 pwl(0 0 0.5u {vdd/2+1})
Rrefp refp_src vrefp 20
Crefp vrefp 0 1n
Vrefn refn_src 0 pwl(0 0 0.5u {vdd/2-1})
Rrefn refn_src vrefn 20
Crefn vrefn 0 1n
Vcm cm_src 0 pwl(0 0 0.5u {vdd/2})
Rcm cm_src vcm 20
Ccm vcm 0 1n
Ibias vdd ibias 10u
Vrng rng 0 {range*vdd}
Vrngb rngb 0 {(1 - range)*vdd}
"""

STAGE_ONE = """Xbias vdd 0 ibias ib_amp ib_cmfb ib_bufp ib_bufm ib_clk vcmo bias
Rbufp ib_bufp 0 10k
Rbufm ib_bufm 0 10k
Rclk ib_clk 0 50k
XdrvP vdd 0 vrefp vrefn vcm exb park parkb vdp exc_driver
XdrvM vdd 0 vrefp vrefn vcm ex park parkb vdm exc_driver
Xamp vdd 0 ib_amp cip cim vop von vcmfb rst rstb vcmo rng rngb charge_amp
Xcmfb vdd 0 ib_cmfb vop von vcmo vcmfb cmfb
"""


def recentre_periods(text):
    """The product's re-centring cycle in excitation periods, from sar_cal's parameter."""
    found = re.findall(r"parameter\s+int\s+RECENTRE_PERIODS\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise MeasureError(f"sar_cal: {len(found)} RECENTRE_PERIODS parameters, expected one")
    periods = int(found[0])
    if periods < 2:
        raise MeasureError(f"sar_cal: RECENTRE_PERIODS = {periods}")
    return periods


def period_start(number):
    return FIRST_EDGE + number * PERIOD


def pwl_pulse(start, rise, width, level):
    return f"{start:.10g} 0 {start + rise:.10g} {level} {start + width:.10g} {level} {start + width + rise:.10g} 0"


def edges(pairs, level):
    """A PWL of 2 ns edges that is high from each start to each end."""
    points = [] if pairs and pairs[0][0] == 0 else ["0 0"]
    for start, end in pairs:
        # ten digits keep 2 ns edges apart at milliseconds
        if start > 0:
            points.append(f"{start:.10g} 0 {start + 2e-9:.10g} {level}")
        else:
            points.append(f"0 {level}")
        points.append(f"{end:.10g} {level} {end + 2e-9:.10g} 0")
    return " ".join(points)


def reset_windows(periods):
    """Stage one's reset and the drivers' park for the reset periods given, as clkgen makes them: the
    reset from 3.0 us into the period to 0.25 us into the next, the park in the first 0.5 us of
    that one. A reset period 0 holds both from the start of the run."""
    reset = [(0.0 if k == 0 else period_start(k) + 3.0e-6, period_start(k + 1) + 0.25e-6) for k in periods]
    park = [(0.0 if k == 0 else period_start(k + 1), period_start(k + 1) + 0.5e-6) for k in periods]
    return reset, park


def hold_deck(delta_pf, high_range=0):
    """The transient deck of one dC in a gain range, with the product's timing of the clocks, resets and
    park, and the pushes."""
    resets = set(RESET_PERIODS) | set(RECENTRINGS)
    excitation = [(period_start(k) + 0.5e-6, period_start(k) + 3.0e-6) for k in range(PERIODS)]
    reset, park = reset_windows(sorted(resets))
    track = [(period_start(k), period_start(k) + 0.25e-6) for k in range(PERIODS)
             if k != 0 and k - 1 not in resets]
    track += [(period_start(k) + 2.5e-6, period_start(k) + 2.75e-6) for k in range(PERIODS)]
    track.sort()
    pushes = {"p": [], "m": []}
    for number, sign in zip(PUSHES, (1, -1)):
        start = period_start(number) + 1.5e-6
        for side, differential in (("p", 1), ("m", -1)):
            current = sign * (PUSH_COMMON + differential * PUSH_DIFFERENTIAL * (1 + high_range)) / PUSH_TIME
            pushes[side].append(pwl_pulse(start, 10e-9, PUSH_TIME, f"{current:.6g}"))
    leak_p, leak_m = (LEAK, 0) if delta_pf > 0 else (0, LEAK)
    end = period_start(PERIODS)
    return f"""dc_hold_{delta_pf:+.1f}: stage one alone through two re-centrings at dC = {delta_pf:+.1f} pF
.include @HEADER@
.include @CELLS@
.param dc={delta_pf}
.param range={high_range}

* supplies and references ramp up from 0 V in 0.5 us; the whole circuit's operating point does not
* converge, so the run starts from zero (uic) and from reset
{SUPPLIES}
* clkgen's outputs as sar_cal's rst_req makes them: EX is CLK delayed 0.5 us, reset from 3.0 us into
* a reset period to 0.25 us into the next, park in the first 0.5 us of that one, and the
* sample-and-hold's windows except the one that the reset's period ends in
Vex ex 0 pwl({edges(excitation, "{vdd}")})
Bexb exb 0 V = v(vdd) - v(ex)
Vrst rst 0 pwl({edges(reset, "{vdd}")})
Brstb rstb 0 V = v(vdd) - v(rst)
Vpark park 0 pwl({edges(park, "{vdd}")})
Bparkb parkb 0 V = v(vdd) - v(park)
Vsh sh 0 pwl({edges(track, "{vdd}")})
Bshb shb 0 V = v(vdd) - v(sh)

* stage one with its drivers, bank at code 128 and hold path
{STAGE_ONE}Xtrim vdd 0 cip cim vdm vcm 0 0 0 0 0 0 0 vdd trim_bank
Xchop vdd 0 vop von chp chn ex exb chopper
Xsh vdd 0 chp chn hp hn sh shb sample_hold
Clatchp vop 0 20f
Clatchm von 0 20f

* sensor bridge, 5 pF +- dC/2 branches and 5 pF parasitic per sense input
Cpp vdp cip {{5p + dc*1p/2}}
Cmp vdm cip {{5p - dc*1p/2}}
Cmm vdm cim {{5p + dc*1p/2}}
Cpm vdp cim {{5p - dc*1p/2}}
Cparp cip 0 5p
Cparm cim 0 5p

* three times the sense inputs' DC current at 85 C, all on one side
Ileakp 0 cip {leak_p:.6g}
Ileakm 0 cim {leak_m:.6g}

* the pushes, as charge pulses of 100 ns
Ipushp 0 cip pwl(0 0 {" ".join(pushes["p"])})
Ipushm 0 cim pwl(0 0 {" ".join(pushes["m"])})

.option klu
.save v(vop) v(von) v(cip) v(cim) v(hp) v(hn)

.control
set num_threads=1
tran 5n {end:.6g} 0 5n uic
wrdata hold_{delta_pf:+.1f}.dat v(vop) v(von) v(cip) v(cim) v(hp) v(hn)
.endc
.end
"""


def range_deck(levels):
    """The deck that finds the input pair's common-mode range from the open-loop gain at each level."""
    return f"""dc_hold_range: open-loop gain of charge_amp against its input common mode
.include @HEADER@
.include @CELLS@

VDD vdd 0 {{vdd}}
IIB vdd ib 10u
VCMO vcmo 0 {{0.4*vdd}}
VRST rst 0 0
VRSTB rstb 0 {{vdd}}

* inputs at the swept level, driven in antiphase about it
Vlevel level 0 {{0.4*vdd}}
Einp inp level dsum 0 0.5
Einm inm level dsum 0 -0.5
VINP cip inp dc 0 ac 0.5
VINM cim inm dc 0 ac 0.5 180

XAMP vdd 0 ib cip cim vop von vcmfb rst rstb vcmo 0 vdd charge_amp

* common-mode servo on the sink gates and a differential servo on the inputs, which takes out the
* pair's offset; each 1 F cap keeps its servo out of the AC point
Bservo servo 0 V = 0.9 + 0.5*tanh(100*((v(vop) + v(von))/2 - v(vcmo)))
Rservo servo vcmfb 1k
Cservo vcmfb 0 1
Bdiff diff 0 V = -0.05*tanh(20*(v(vop) - v(von)))
Rdiff diff dsum 1k
Cdiff dsum 0 1
.nodeset v(vop)={{0.4*vdd}} v(von)={{0.4*vdd}} v(vcmfb)=0.9 v(servo)=0.9

CHP vop 0 4p
CHM von 0 4p

.control
set num_threads=1
foreach level {" ".join(f"{level:.4f}" for level in levels)}
  alter Vlevel dc = $level
  ac lin 1 10 10
  let gain = mag(v(vop) - v(von))
  echo "level $level gain $&gain"
  destroy
end
.endc
.end
"""


def leak_deck():
    """The deck of the DC current into each sense input with inputs and outputs held at VCMO."""
    return """dc_hold_leak: DC current into charge_amp's sense inputs, amplifying, all four nodes at 0.4 VDD
.include @HEADER@
.include @CELLS@

VDD vdd 0 {vdd}
IIB vdd ib 10u
VRST rst 0 0
VRSTB rstb 0 {vdd}
VCMO vcmo 0 {0.4*vdd}
VCIP cip 0 {0.4*vdd}
VCIM cim 0 {0.4*vdd}
VVOP vop 0 {0.4*vdd}
VVON von 0 {0.4*vdd}
VCF vcmfb 0 0.6
XAMP vdd 0 ib cip cim vop von vcmfb rst rstb vcmo 0 vdd charge_amp

.control
set num_threads=1
op
let leak_p_pa = 1e12*i(vcip)
let leak_m_pa = 1e12*i(vcim)
echo "leak_p_pa = $&leak_p_pa"
echo "leak_m_pa = $&leak_m_pa"
.endc
.end
"""


def gain_range(log):
    """Input common-mode range, in V, over which the open-loop gain stays within 6 dB of its peak,
    from VSS to VDD at most, and whether each edge is the sweep's end."""
    points = []
    for line in log.splitlines():
        match = re.fullmatch(r"\s*level\s+(\S+)\s+gain\s+(\S+)\s*", line)
        if match:
            try:
                points.append((float(match[1]), float(match[2])))
            except ValueError:
                raise MeasureError(f"range deck: garbled line '{line.strip()}'") from None
    if len(points) < 5:
        raise MeasureError(f"range deck: {len(points)} gain points")
    return half_gain_edges(points)


def half_gain_edges(points):
    """Edges of the span about the peak where the gain stays above half of it. The sweep runs from
    VSS to VDD, where the inputs must stay anyway, so an edge that it never reaches is taken at the
    sweep's end, which reads the range narrower than it is."""
    points = sorted(points)
    peak = max(range(len(points)), key=lambda index: points[index][1])
    return span_above([x for x, _ in points], [gain for _, gain in points], points[peak][1] / 2, peak)


def levels(wave, number):
    """Differential output and inputs' mean at the wave's two levels in one period."""
    high, low = period_start(number) + HIGH_AT, period_start(number) + LOW_AT
    time = wave["time"]

    def at(name, when):
        return value_at(time, wave[name], when)

    differential = [at("vop", when) - at("von", when) for when in (high, low)]
    inputs = [(at("cip", when) + at("cim", when)) / 2 for when in (high, low)]
    return differential, inputs


def centres(wave, numbers):
    """Per period: its start, the wave's centre a side, the inputs' mean level and half their step."""
    rows = []
    for number in numbers:
        (high, low), (input_high, input_low) = levels(wave, number)
        rows.append((period_start(number), (high + low) / 4, (input_high + input_low) / 2,
                     abs(input_high - input_low) / 2))
    return rows


def line_fit(points):
    """Least-squares line through (t, y) points: its value at the first point and its slope."""
    if len(points) < 2:
        raise MeasureError("a rate needs two periods or more")
    count = len(points)
    mean_t = sum(t for t, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((t - mean_t) ** 2 for t, _ in points)
    if spread == 0:
        raise MeasureError("the periods of a rate coincide")
    slope = sum((t - mean_t) * (y - mean_y) for t, y in points) / spread
    return mean_y + slope * (points[0][0] - mean_t), slope


def cycle_map(before, after, cycle):
    """One re-centring: the centre before it, the centre right after it, and the centre before the
    next one with its rate.

    before and after are (t, value) rows of the periods before the re-centring and after it. The
    centre before it is the last row's; the one before the next re-centring is the fit after it
    carried over the cycle, less the period in which the next request is made."""
    if not before:
        raise MeasureError("no period before the re-centring")
    restart, rate = line_fit(after)
    return before[-1][1], restart, restart + rate * (cycle - 1) * PERIOD, rate


def equilibrium(maps):
    """Fixed point of the cycle map through two re-centrings from different starts.

    Each map is (x, start, end): the value before a re-centring, the value right after it and the
    value before the next one. Returns the fixed point, the slope of the map, and the value right
    after the re-centring at the fixed point. A slope of one or more has no restoring force and raises."""
    (x1, start1, end1), (x2, start2, end2) = maps
    if x1 == x2:
        raise MeasureError("the two starts coincide, so the map has no slope")
    slope = (end1 - end2) / (x1 - x2)
    if slope >= 1:
        raise MeasureError(f"no equilibrium: the cycle map's slope is {slope:.3g}, so nothing restores the offset")
    fixed = (end1 - slope * x1) / (1 - slope)
    start = start1 + (start2 - start1) * (fixed - x1) / (x2 - x1)
    return fixed, slope, start


def worst(values):
    """The value of largest magnitude, sign kept."""
    return max(values, key=abs)


def analyse_maps(wave, cycle):
    """The cycle maps of the centre and of the inputs' level through the run's re-centrings, the rates
    after them, and the rows of the periods read."""
    rows = {}
    for number in {n for window in BEFORE + AFTER for n in window}:
        rows[number] = centres(wave, [number])[0]
    centre_maps, input_maps, rates = [], [], []
    for before, after in zip(BEFORE, AFTER):
        mapped = cycle_map([(rows[n][0], rows[n][1]) for n in before], [(rows[n][0], rows[n][1]) for n in after], cycle)
        centre_maps.append(mapped[:3])
        rates.append(mapped[3])
        input_maps.append(cycle_map([(rows[n][0], rows[n][2]) for n in before],
                                    [(rows[n][0], rows[n][2]) for n in after], cycle)[:3])
    return centre_maps, input_maps, rates, rows


def analyse(wave, cycle):
    """Figures of one run: the centre's and the inputs' equilibrium cycles and the hold across the
    re-centrings."""
    centre_maps, input_maps, rates, rows = analyse_maps(wave, cycle)
    centre, centre_slope, centre_start = equilibrium(centre_maps)
    level, level_slope, level_start = equilibrium(input_maps)
    step = max(rows[n][3] for n in rows)

    # the held output from the sample before each re-centring's reset to the end of the window that
    # the reset's period skips
    time = wave["time"]
    hold_steps = []
    for number in RECENTRINGS:
        before = period_start(number) + 2.76e-6
        after = period_start(number + 1) + 0.26e-6
        held = [value_at(time, wave["hp"], when) - value_at(time, wave["hn"], when) for when in (before, after)]
        hold_steps.append(held[1] - held[0])
    return {
        "drift": worst([centre, centre_start]),
        "centre_slope": centre_slope,
        "rate": worst(rates),
        "input_high": max(level, level_start) + step,
        "input_low": min(level, level_start) - step,
        "input_slope": level_slope,
        "start": rows[AFTER[0][0]][1],
        "hold_step": worst(hold_steps),
    }


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER"))
    cells = write_cells(folder, Path(setting("SIGNOFF_NETLIST")))
    cycle = recentre_periods(RTL.read_text())
    vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
    leak = figures(run_deck(folder, "dc_hold_leak", leak_deck(), header, cells), ["leak_p_pa", "leak_m_pa"])
    low, high, low_end, high_end = gain_range(run_deck(
        folder, "dc_hold_range", range_deck([0.05 * step for step in range(int(vdd / 0.05) + 1)]), header, cells))

    high_range = run_range()
    deltas = (FULL_SCALE_PF[high_range], -FULL_SCALE_PF[high_range])
    with ThreadPoolExecutor(len(deltas)) as pool:
        list(pool.map(lambda delta: run_deck(folder, f"dc_hold_{delta:+.1f}", hold_deck(delta, high_range), header,
                                             cells), deltas))
    runs = {delta: analyse(read_wrdata(folder / f"hold_{delta:+.1f}.dat", SIGNALS), cycle) for delta in deltas}

    drift = worst([run["drift"] for run in runs.values()])
    margin = min(min(high - run["input_high"], run["input_low"] - low) for run in runs.values())
    print(f"drift_mv = {1e3 * drift:.4g}")
    print(f"input_margin_mv = {1e3 * margin:.4g}")
    for delta, run in runs.items():
        tag = "p" if delta > 0 else "m"
        print(f"centre_slope_{tag} = {run['centre_slope']:.4g}")
        print(f"input_slope_{tag} = {run['input_slope']:.4g}")
        print(f"rate_v_per_s_{tag} = {run['rate']:.4g}")
        print(f"start_mv_{tag} = {1e3 * run['start']:.4g}")
        print(f"hold_step_mv_{tag} = {1e3 * run['hold_step']:.4g}")
        print(f"input_high_v_{tag} = {run['input_high']:.4g}")
        print(f"input_low_v_{tag} = {run['input_low']:.4g}")
    print(f"range_low_v = {low:.4g}")
    print(f"range_high_v = {high:.4g}")
    print(f"range_edges_at_rails = {int(low_end) + int(high_end)}")
    print(f"leak_p_pa = {leak['leak_p_pa']:.4g}")
    print(f"leak_m_pa = {leak['leak_m_pa']:.4g}")
    print(f"cycle_periods = {cycle}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.2f} s")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"dc_hold: {error}")

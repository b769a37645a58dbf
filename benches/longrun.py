"""longrun: stage one alone for 20 ms, reporting how fast its wave centre walks.

Each run prints rates, never a verdict. With --before the re-centring is left out, which is how
stage one ran before it had one; run that way against the pseudo-resistor netlist it shows the
walk that the re-centring removed. The runs at the corner given go side by side, one thread each."""
import argparse
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dc_hold  # noqa: E402
from measure import MeasureError, read_wrdata, value_at  # noqa: E402
from model_bench import run_deck, setting, write_cells  # noqa: E402

PERIOD = dc_hold.PERIOD
FIRST_EDGE = dc_hold.FIRST_EDGE
SINE_HZ = 1e3
SIGNALS = ["vop", "von", "cip", "cim"]

# name: sustained dC in pF (None for the sine), leak as in dc_hold, re-centring, push in mV a side.
# The null run has the wave and no leak and no re-centring, so nothing but the solver and the
# models' own leakage can move its centre.
RUNS = {
    "plus": (0.3, True, True, 100),
    "minus": (-0.3, True, True, -100),
    "sine": (None, True, True, 0),
    "null": (0.3, False, False, 0),
    "quiet": (0.3, False, True, 0),
}

# the runs whose cycles are checked against dc_hold's equilibrium at the same corner
CHECKED = ("plus", "minus")


def run_deck_text(name, delta_pf, leak, recentre, push_mv, periods, cycle):
    """One run's deck: stage one with ideal timing, the bridge at a sustained dC or a full-scale sine,
    the leak into one sense input, and a push of the centre 1.5 us into the first period."""
    # the run's period 1 is the first normal one, so a re-centring ends every cycle-th period
    resets = [0] + ([k * cycle for k in range(1, periods // cycle + 1) if k * cycle < periods - 1] if recentre else [])
    reset, park = dc_hold.reset_windows(resets)
    push = 1e-3 * push_mv * dc_hold.PUSH_DIFFERENTIAL / 0.1
    start = dc_hold.period_start(1) + 1.5e-6
    leak_p = dc_hold.LEAK if leak and (delta_pf is None or delta_pf >= 0) else 0
    leak_m = dc_hold.LEAK if leak and delta_pf is not None and delta_pf < 0 else 0
    if delta_pf is None:
        mix = f"0.5 + 0.5*sin({2 * math.pi * SINE_HZ:.8g}*max(time - {dc_hold.period_start(1):.10g}, 0))"
        bridge = f"""* bridge: 4.85 pF branches, 0.3 pF of each input's hangs from a mover at VDM + mix*(VDP - VDM)
Cpp vdp cip 4.85p
Cmp vdm cip 4.85p
Cmm vdm cim 4.85p
Cpm vdp cim 4.85p
Bmix mix 0 V = {mix}
Bmovep movep 0 V = v(vdm) + v(mix)*(v(vdp) - v(vdm))
Bmovem movem 0 V = v(vdm) + (1 - v(mix))*(v(vdp) - v(vdm))
Cmovep movep cip 0.3p
Cmovem movem cim 0.3p
Cparp cip 0 5p
Cparm cim 0 5p"""
    else:
        bridge = f"""* bridge, 5 pF +- dC/2 branches and 5 pF parasitic per sense input
Cpp vdp cip {5 + delta_pf / 2:.6g}p
Cmp vdm cip {5 - delta_pf / 2:.6g}p
Cmm vdm cim {5 + delta_pf / 2:.6g}p
Cpm vdp cim {5 - delta_pf / 2:.6g}p
Cparp cip 0 5p
Cparm cim 0 5p"""
    end = dc_hold.period_start(periods)
    return f"""longrun_{name}: stage one alone for {end * 1e3:.3g} ms
.include @HEADER@
.include @CELLS@
.param range=0

{dc_hold.SUPPLIES}
* timing as in dc_hold, with a re-centring every {cycle} periods
Vex ex 0 pulse(0 {{vdd}} {FIRST_EDGE + 0.5e-6:.10g} 2n 2n 2.498u 5u)
Bexb exb 0 V = v(vdd) - v(ex)
Vrst rst 0 pwl({dc_hold.edges(reset, "{vdd}")})
Brstb rstb 0 V = v(vdd) - v(rst)
Vpark park 0 pwl({dc_hold.edges(park, "{vdd}")})
Bparkb parkb 0 V = v(vdd) - v(park)

{dc_hold.STAGE_ONE}* the bank at code 128 as its capacitors: the switches carry no DC current to the sense inputs and
* were half of this run's devices
XbankPd cip vdm cap_cmim w=28.960u l=29.360u
XbankPc cip vcm cap_cmim w=28.845u l=29.245u
XbankMd cim vdm cap_cmim w=28.960u l=29.360u
XbankMc cim vcm cap_cmim w=28.845u l=29.245u
Cwirep cip 0 60f
Cwirem cim 0 60f

* the hold path and latch as their capacitance
Choldp vop 0 4p
Choldm von 0 4p
Clatchp vop 0 20f
Clatchm von 0 20f

{bridge}
Ileakp 0 cip {leak_p:.6g}
Ileakm 0 cim {leak_m:.6g}
Ipushp 0 cip pwl(0 0 {dc_hold.pwl_pulse(start, 10e-9, dc_hold.PUSH_TIME, f"{push / dc_hold.PUSH_TIME:.6g}")})
Ipushm 0 cim pwl(0 0 {dc_hold.pwl_pulse(start, 10e-9, dc_hold.PUSH_TIME, f"{-push / dc_hold.PUSH_TIME:.6g}")})

.option klu
.save v(vop) v(von) v(cip) v(cim)

.control
set num_threads=1
tran 100n {end:.6g} 0 100n uic
wrdata longrun_{name}.dat v(vop) v(von) v(cip) v(cim)
.endc
.end
"""


def period_centres(wave, periods):
    """Per-side centre of the wave per period from the levels read as in dc_hold, each high level
    against the mean of the low levels on either side, so a changing wave adds no step of its own."""
    time = wave["time"]

    def differential(when):
        return value_at(time, wave["vop"], when) - value_at(time, wave["von"], when)

    rows = []
    for number in range(2, periods - 1):
        start = dc_hold.period_start(number)
        low_before = differential(start - PERIOD + dc_hold.LOW_AT)
        high = differential(start + dc_hold.HIGH_AT)
        low_after = differential(start + dc_hold.LOW_AT)
        rows.append((number, start + dc_hold.HIGH_AT, (low_before + 2 * high + low_after) / 8))
    return rows


def segment_rates(rows, segments):
    """Rates of the centre, in V/s, over equal segments of the periods given."""
    size = len(rows) // segments
    if size < 2:
        raise MeasureError("too few periods for the segments asked")
    return [dc_hold.line_fit([(t, c) for _, t, c in rows[index * size:(index + 1) * size]])[1]
            for index in range(segments)]


def cycles(rows, cycle):
    """Per re-centring cycle: the centre in the period after its parked one, the centre in the last
    period before the next request, and the rate between them. The parked period, whose centre
    would take a low level from the reset, and the request period are left out."""
    found = []
    by_number = {number: (t, c) for number, t, c in rows}
    for parked in range(1, max(by_number) + 1, cycle):
        inside = [by_number[n] for n in range(parked + 1, parked + cycle - 1) if n in by_number]
        if len(inside) < cycle - 2:
            continue
        start, rate = dc_hold.line_fit(inside)
        found.append((start, inside[-1][1], rate))
    if not found:
        raise MeasureError("no whole re-centring cycle in the run")
    return found


def report(name, rows, found):
    """Printed lines of one run, with its re-centring cycles where it has them (found, else None)."""
    lines = []
    rates = segment_rates(rows, 4)
    lines.append(f"{name}_rate_v_per_s_quarters = " + " ".join(f"{rate:.4g}" for rate in rates))
    lines.append(f"{name}_centre_first_mv = {1e3 * rows[0][2]:.4g}")
    lines.append(f"{name}_centre_last_mv = {1e3 * rows[-1][2]:.4g}")
    if found is not None:
        ends = [end for _, end, _ in found]
        lines.append(f"{name}_cycles = {len(found)}")
        lines.append(f"{name}_cycle_rate_v_per_s = {dc_hold.worst([rate for _, _, rate in found]):.4g}")
        lines.append(f"{name}_cycle_end_mv_first_last_worst = {1e3 * ends[0]:.4g} {1e3 * ends[-1]:.4g} "
                     f"{1e3 * dc_hold.worst(ends):.4g}")
    return lines


def check_against_dc_hold(folder, header, cells, cycle, ends):
    """dc_hold's equilibrium at this corner against the cycle ends of the long runs, after their first
    cycle; they must agree within 20 % or 2 mV a side."""
    misses = []
    for name, measured in ends.items():
        if not measured:
            raise MeasureError(f"{name}: no cycle after the first")
        delta = RUNS[name][0]
        run_deck(folder, f"dc_hold_{delta:+.1f}", dc_hold.hold_deck(delta), header, cells)
        fixed, _, _ = dc_hold.equilibrium(dc_hold.analyse_maps(
            read_wrdata(folder / f"hold_{delta:+.1f}.dat", dc_hold.SIGNALS), cycle)[0])
        mean_end = sum(measured) / len(measured)
        print(f"{name}_cycle_end_mv_mean = {1e3 * mean_end:.4g}")
        print(f"{name}_dc_hold_equilibrium_mv = {1e3 * fixed:.4g}")
        if abs(mean_end - fixed) > max(2e-3, 0.2 * abs(fixed)):
            misses.append(name)
    if misses:
        raise MeasureError(f"dc_hold's equilibrium and the long runs disagree: {', '.join(misses)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--before", action="store_true", help="no re-centring, for the netlist before it")
    parser.add_argument("--periods", type=int, default=4001)
    parser.add_argument("--runs", default="plus,minus,sine,null")
    args = parser.parse_args()

    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER"))
    cells = write_cells(folder, Path(setting("SIGNOFF_NETLIST")))
    cycle = dc_hold.recentre_periods(dc_hold.RTL.read_text())
    names = args.runs.split(",")
    unknown = [name for name in names if name not in RUNS]
    if unknown:
        raise MeasureError(f"unknown runs {', '.join(unknown)}")
    decks = {}
    for name in names:
        delta, leak, recentre, push = RUNS[name]
        decks[name] = run_deck_text(name, delta, leak, recentre and not args.before, push, args.periods, cycle)
    with ThreadPoolExecutor(len(names)) as pool:
        list(pool.map(lambda name: run_deck(folder, f"longrun_{name}", decks[name], header, cells), names))

    ends = {}
    for name in names:
        rows = period_centres(read_wrdata(folder / f"longrun_{name}.dat", SIGNALS), args.periods)
        found = cycles(rows, cycle) if RUNS[name][2] and not args.before else None
        for line in report(name, rows, found):
            print(line)
        if name in CHECKED and found is not None:
            ends[name] = [end for _, end, _ in found[1:]]
    if ends:
        check_against_dc_hold(folder, header, cells, cycle, ends)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.2f} s")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"longrun: {error}")

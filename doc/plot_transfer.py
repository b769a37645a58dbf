"""Plots the held output against dC from the transfer bench's runs at one corner."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, "benches")
from measure import endpoint_fit  # noqa: E402
from transfer_post import measure_runs  # noqa: E402


def main(folder, target, label):
    runs = measure_runs(folder)
    deltas = sorted(runs)
    readings = [runs[delta][0] for delta in deltas]
    slope = endpoint_fit(deltas, readings)[0]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.6), dpi=110,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(deltas, readings, "o-")
    top.set_ylabel("OUTP - OUTM (V)")
    top.set_title(f"transfer bench, {label}, extracted core\nendpoint slope {slope:.3f} V/pF", fontsize=9)
    top.grid(alpha=0.3)
    line = [readings[0] + slope * (delta - deltas[0]) for delta in deltas]
    bottom.plot(deltas, [1e3 * (reading - fit) for reading, fit in zip(readings, line)], "o-")
    bottom.set_ylabel("from endpoint line (mV)")
    bottom.set_xlabel("dC (pF)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])

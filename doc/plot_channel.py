"""Plots calibration and readout from the channel bench's waveform file."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, "benches")
from channel_post import COLUMNS  # noqa: E402
from measure import read_wrdata  # noqa: E402


def main(source, target):
    wave = read_wrdata(source, COLUMNS)
    time = [1e6 * instant for instant in wave["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7.5, 4.8), dpi=110)
    top.plot(time, wave["stage1"], linewidth=0.6, label="stage one VOP - VON")
    top.plot(time, wave["held"], linewidth=1.0, label="held OUTP - OUTM")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(time, wave["cal_done"], color="black", linewidth=1.0)
    bottom.set_ylabel("CAL_DONE (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title("channel bench, tt, extracted core: calibration against +0.6 pF, then a 0.2 pF step at 61.5 us", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

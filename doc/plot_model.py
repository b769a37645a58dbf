"""Plots the model's reading response and noise estimate in the low range from the model bench's
parameters at one corner, and prints the model's residual offset in each range, over mismatch when the
offset rows' values are given."""
import csv
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, "model")
import cv_model  # noqa: E402

OFFSET_ROWS = ("model_search_offset", "model_hold_offset", "model_buffer_offset")


def offset_sigmas(values_file):
    """The sigma of each offset row, in mV, from a sign-off run's values.csv; a missing row raises."""
    sigmas = {}
    with open(values_file, newline="") as table:
        for row in csv.DictReader(table):
            if row.get("row") in OFFSET_ROWS:
                if "sigma" not in row.get("where", "") or row.get("unit") != "mV":
                    raise cv_model.ParameterError(f"{values_file}: {row['row']} is not a sigma in mV")
                try:
                    sigmas[row["row"]] = float(row["value"])
                except ValueError:
                    raise cv_model.ParameterError(f"{values_file}: {row['row']} = {row['value']!r}") from None
    missing = [name for name in OFFSET_ROWS if name not in sigmas]
    if missing:
        raise cv_model.ParameterError(f"{values_file}: no {', '.join(missing)}")
    return [sigmas[name] for name in OFFSET_ROWS]


def main(parameter_file, target, label, values_file=None):
    parameters = cv_model.load_parameters(parameter_file)
    figures = cv_model.evaluate(parameters)
    beta = cv_model.feedback_factor(parameters["cint_pf"], parameters["csense_pf"])

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)

    # reading response, with the readings' rate and its half
    frequency = np.linspace(1e3, 2 * cv_model.READING_HZ, 801)
    response = cv_model.reading_response(frequency, parameters)
    left.plot(frequency / 1e3, 20 * np.log10(np.maximum(response, 1e-3)))
    left.axhline(-3, color="grey", lw=0.8, ls="--")
    for mark in (cv_model.READING_HZ / 2, cv_model.READING_HZ):
        left.axvline(mark / 1e3, color="grey", lw=0.8, ls=":")
    image = cv_model.READING_HZ - 25e3
    left.plot([25, image / 1e3], 20 * np.log10(cv_model.reading_response(np.array([25e3, image]), parameters)),
              "o", ms=4, color="C1")
    left.set_xlabel("frequency of dC (kHz); readings at 200 kHz")
    left.set_ylabel("reading response (dB)")
    left.set_title(f"model, {label}: -3 dB at {figures['bandwidth_khz']:.1f} kHz, "
                   f"25 kHz image {figures['image_rejection_25khz_db']:.1f} dB down", fontsize=9)
    left.set_xlim(0, 2 * cv_model.READING_HZ / 1e3)
    left.set_ylim(-40, 2)
    left.grid(alpha=0.3)

    # stage-one output noise before folding
    frequency = np.logspace(2, 8, 400)
    density = cv_model.stage_one_output_density(frequency, parameters["white_nv_rthz"] * 1e-9,
                                                parameters["flicker_corner_hz"], 1.0 / beta,
                                                parameters["closed_loop_hz"])
    right.loglog(frequency, density * 1e9)
    right.axvline(cv_model.CHOP_HZ, color="grey", lw=0.8, ls="--")
    right.set_xlabel("frequency (Hz)")
    right.set_ylabel("stage-one output noise (nV/rtHz)")
    right.set_title(f"estimate: {figures['noise_zf_rthz']:.1f} zF/rtHz at 1 kHz after chopping", fontsize=9)
    right.grid(alpha=0.3, which="both")

    figure.tight_layout()
    figure.savefig(target)

    print(f"bandwidth {figures['bandwidth_khz']:.1f} kHz, image rejection {figures['image_rejection_25khz_db']:.1f} dB "
          f"at 25 kHz and {figures['image_rejection_edge_db']:.2f} dB at the bandwidth")
    sigmas = offset_sigmas(values_file) if values_file else None
    for gain_range, name in ((cv_model.LOW, "low"), (cv_model.HIGH, "high")):
        offsets = cv_model.evaluate(parameters, gain_range)
        print(f"{name} range: residual offset without mismatch {offsets['residual_offset_min_ff']:.2f} to "
              f"{offsets['residual_offset_max_ff']:.2f} fF")
        if sigmas:
            sigma = cv_model.mismatch_offset_sigma_ff(parameters, *sigmas, gain_range)
            low, high = cv_model.residual_offset_bounds_ff(parameters, sigma, gain_range)
            print(f"{name} range: residual offset over mismatch: sigma {sigma:.3f} fF, 3 sigma bounds "
                  f"{low:.2f} to {high:.2f} fF")


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: plot_model.py PARAMETERS.json TARGET.png LABEL [OFFSET_VALUES.csv]")
    try:
        main(*sys.argv[1:])
    except (cv_model.ParameterError, OSError) as error:
        sys.exit(f"plot_model: {error}")

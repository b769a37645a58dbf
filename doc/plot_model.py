"""Plots the model's reading response and noise estimate from the model bench's parameters at one corner."""
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, "model")
import cv_model  # noqa: E402


def main(parameter_file, target, label):
    parameters = cv_model.load_parameters(parameter_file)
    figures = cv_model.evaluate(parameters)
    beta = cv_model.feedback_factor(parameters["cint_pf"], parameters["csense_pf"])

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=110)

    # reading response
    frequency = np.logspace(2, np.log10(cv_model.SAMPLE_HZ / 2), 400)
    response = cv_model.reading_response(frequency, parameters)
    left.semilogx(frequency / 1e3, 20 * np.log10(response))
    left.axhline(-3, color="grey", lw=0.8, ls="--")
    left.set_xlabel("frequency of dC (kHz)")
    left.set_ylabel("reading response (dB)")
    left.set_title(f"model, {label}: -3 dB at {figures['bandwidth_khz']:.1f} kHz", fontsize=9)
    left.set_ylim(-20, 1)
    left.grid(alpha=0.3, which="both")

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


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])

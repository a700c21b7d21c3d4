"""Plots of the receive path for the datasheet, from the files that the benches write.

    python3 -m bagwick.plots SPARAM.s2p NOISE.txt --out doc/img/sparam.png --title "tt, schematic"
"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure  # noqa: E402


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bagwick.plots")
    parser.add_argument("sparam")
    parser.add_argument("noise")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="")
    options = parser.parse_args(arguments)
    try:
        frequency, s = measure.read_touchstone(options.sparam)
        noise = measure.read_columns(options.noise, 2)
    except measure.InputError as error:
        print(f"bagwick.plots: {error}", file=sys.stderr)
        return 1

    figure, (gain, stability) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    near = (frequency >= 1e9) & (frequency <= 4e9)
    gain.plot(frequency[near] / 1e9, measure.db20(s[near, 1, 0]), label="S21")
    gain.plot(frequency[near] / 1e9, measure.db20(s[near, 0, 0]), label="S11")
    gain.plot(frequency[near] / 1e9, measure.db20(s[near, 1, 1]), label="S22", linestyle=":")
    gain.plot(noise[:, 0] / 1e9, measure.noise_figure_db(noise[:, 0], noise[:, 1]), "k.-", label="NF")
    gain.axvspan(2.40, 2.48, color="0.9")
    gain.set_xlabel("frequency (GHz)")
    gain.set_ylabel("dB")
    gain.grid(True, alpha=0.4)
    gain.legend(fontsize=8)
    mu = measure.mu(s)
    stability.semilogx(frequency / 1e9, mu)
    stability.axhline(1, color="r", linewidth=0.8)
    stability.set_xlabel("frequency (GHz)")
    stability.set_ylabel("mu")
    stability.set_ylim(0.9, max(2.0, float(np.percentile(mu, 95))))
    stability.grid(True, which="both", alpha=0.4)
    figure.suptitle(options.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

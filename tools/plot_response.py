"""Datasheet plot of the filter response"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from shimmer import ladder, measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="cells/cap_array.spice")
    parser.add_argument("--out", default="doc/response.png")
    args = parser.parse_args()

    # Compute both responses
    freqs = np.linspace(20e3, 2e6, 2000)
    ideal = ladder.response_db(ladder.IDEAL_RATIOS, freqs) - ladder.ideal_reference_db()
    counts = measure.array_counts(args.netlist)
    chosen = ladder.response_db(ladder.ratios_of(counts), freqs) - ladder.ideal_reference_db()
    units = sum(counts[name] for name in list(ladder.DENOMINATORS) + list(ladder.IDEAL_RATIOS))

    # Draw the response and the window
    figure, (whole, band) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for axis in (whole, band):
        axis.plot(freqs / 1e3, ideal, color="0.6", label="ideal ratios")
        axis.plot(freqs / 1e3, chosen, color="C0", label=f"integer set, {units} units")
        axis.set_xlabel("frequency (kHz)")
        axis.grid(alpha=0.3)
    whole.set_ylabel("gain re. ideal peak (dB)")
    whole.set_ylim(-60, 5)
    whole.axhline(-30, color="C3", lw=0.8, ls="--")
    band.set_xlim(150, 650)
    band.set_ylim(-1.2, 0.5)
    band.fill_between([200, 600], -0.75, 0.25, color="C2", alpha=0.12, label="window")
    band.legend(fontsize=7, loc="lower center")
    figure.suptitle("z-domain response at 4 MHz clock (shimmer/ladder.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot_response: wrote {args.out}")


if __name__ == "__main__":
    main()

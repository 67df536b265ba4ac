"""Plot the filter's response from an ac testbench run (ac.txt) into a small PNG."""

import argparse
import sys
from pathlib import Path

import numpy as np


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", type=Path, help="ac.txt written by benches/ac.sp")
    parser.add_argument("png", type=Path)
    parser.add_argument("--label", default="extracted core, tt")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = np.loadtxt(args.data, skiprows=1)
    frequency, response = table[:, 0], table[:, 1] + 1j * table[:, 2]
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    magnitude.semilogx(frequency, 20 * np.log10(np.abs(response)))
    magnitude.set_ylabel("|V(OUT)/V(IN)| (dB)")
    magnitude.set_ylim(-60, 20)
    magnitude.axhline(-30, color="grey", linewidth=0.8, linestyle="--")
    magnitude.grid(True, which="both", alpha=0.3)
    magnitude.set_title(f"Boxkey response ({args.label})")
    phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))))
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Phase error per reference cycle of a loop bench run")
    parser.add_argument("errors", type=Path, help="phase_error_ps.txt of a loop bench run folder")
    parser.add_argument("output", type=Path)
    parser.add_argument("--label", required=True, help="the run and the source of the figure")
    arguments = parser.parse_args()

    errors = np.loadtxt(arguments.errors, ndmin=2)
    if errors.shape[1] != 2:
        raise SystemExit(f"{arguments.errors}: two columns wanted (step run and twin), {errors.shape[1]} found")
    step, twin = errors.T
    cycles = np.arange(step.size)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(cycles, step, marker=".", linewidth=1, label="step run")
    axis.plot(cycles, twin, linewidth=1, label="step-free twin")
    axis.plot(cycles, step - twin, linewidth=1, label="difference")
    axis.legend(fontsize=7)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("fb minus ref at the PFD (ps)")
    axis.set_title("Closed loop, 250 ps reference step", fontsize=10)
    figure.text(0.01, 0.01, f"{arguments.label}. Plotted by benches/plot_loop.py.", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()

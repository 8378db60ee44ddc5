#!/usr/bin/env python3
import argparse
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {
    "free_running_dco": "DCO free-running",
    "dco": "DCO in loop",
    "tdc_quant": "TDC quantization",
    "tdc_lines": "TDC lines and DLL",
    "divider_output": "Divider, mux, buffer",
    "dco_quant": "DCO quantization",
}


def read_table(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#") or not lines[1].startswith("# offset_hz"):
        raise SystemExit(f"{path}: not a phase noise table")
    names = lines[1].split()[2:]
    rows = np.array([[float(x) for x in line.split()] for line in lines[2:] if line.strip()])
    if rows.shape[1] != len(names) + 1:
        raise SystemExit(f"{path}: {rows.shape[1]} columns for {len(names)} names")
    return lines[0].lstrip("# "), names, rows


def main():
    parser = argparse.ArgumentParser(description="Phase noise by source from the noise budget's tables")
    parser.add_argument("output")
    parser.add_argument("tables", nargs="+", help="CORNER=PATH, one for each corner")
    args = parser.parse_args()
    figure, axes = plt.subplots(1, len(args.tables), figsize=(5.5 * len(args.tables), 4.2), squeeze=False)
    notes = []
    for axis, entry in zip(axes[0], args.tables):
        corner, _, path = entry.partition("=")
        if not path:
            raise SystemExit(f"table {entry} must be given as CORNER=PATH")
        header, names, rows = read_table(path)
        notes.append(f"{corner}: {header.split('model/noise.tcl: ', 1)[-1]}.")
        for index, name in enumerate(names):
            style = "--" if name == "free_running_dco" else "-"
            axis.semilogx(rows[:, 0], rows[:, index + 1], style, label=LABELS.get(name, name))
        total = 10 * np.log10(np.sum(10 ** (rows[:, 2:] / 10), axis=1))
        axis.semilogx(rows[:, 0], total, "k", linewidth=2, label="Sum at CLK_OUT")
        axis.set_title(f"Estimated phase noise at CLK_OUT, {corner}")
        axis.set_xlabel("Offset (Hz)")
        axis.set_ylabel("L(f) (dBc/Hz)")
        axis.set_ylim(-180, -60)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7, loc="lower left")
    text = ("Drawn by model/noise_plot.py from the tables of model/noise_budget.py. An estimate from the DCO's "
            "simulated impulse sensitivity and .noise device noise at frozen bias points, not a noise simulation. "
            + " ".join(notes))
    lines = textwrap.wrap(text, 40 + 95 * len(args.tables))
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.02 + 0.025 * len(lines), 1, 1))
    figure.savefig(args.output, dpi=130)


if __name__ == "__main__":
    main()

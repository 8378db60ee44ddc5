#!/usr/bin/env python3
import argparse
import sys

try:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
except ImportError as error:
    sys.exit(f"plot_dco_tuning: {error}")

BANDS = 128
COLOURS = {"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red"}


def read_set(path):
    source = None
    corner = None
    table = {}
    with open(path, "r") as handle:
        for number, line in enumerate(handle, 1):
            if number == 1:
                if not line.startswith("#"):
                    raise ValueError(f"{path}: the first line must name its run")
                source = line[1:].strip()
                continue
            fields = line.split()
            if not fields:
                raise ValueError(f"{path} line {number}: empty line")
            if fields[0] == "corner":
                corner = fields[1]
            elif fields[0] == "band":
                if len(fields) != 4:
                    raise ValueError(f"{path} line {number}: band takes three values")
                band = int(fields[1])
                table[band] = (float(fields[2]), float(fields[3]))
    if corner is None:
        raise ValueError(f"{path}: no corner line")
    if sorted(table) != list(range(BANDS)):
        raise ValueError(f"{path}: bands are not 0 to {BANDS - 1}")
    return source, corner, table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("sets", nargs="+")
    arguments = parser.parse_args()

    try:
        sets = [read_set(path) for path in arguments.sets]
    except (OSError, ValueError) as error:
        sys.exit(f"plot_dco_tuning: {error}")

    figure, axes = plt.subplots(figsize=(9, 5.5))
    sources = []
    for source, corner, table in sets:
        colour = COLOURS.get(corner, "black")
        bands = list(range(BANDS))
        high = [table[band][0] for band in bands]
        low = [table[band][1] for band in bands]
        axes.fill_between(bands, low, high, color=colour, alpha=0.3, step="mid", linewidth=0)
        axes.plot(bands, high, color=colour, linewidth=0.8, label=f"{corner}, fine 0")
        axes.plot(bands, low, color=colour, linewidth=0.8, linestyle="--", label=f"{corner}, fine 511")
        sources.append(f"{corner}: {source}")
    for limit in (5.6, 7.2):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("BAND code (range in bits 6:5, bank in bits 4:0)")
    axes.set_ylabel("DCO frequency (GHz)")
    axes.set_yscale("log")
    ticks = [2, 3, 4, 5, 6, 8, 10, 15, 20, 25]
    axes.set_yticks(ticks)
    axes.set_yticklabels([str(tick) for tick in ticks])
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlim(0, BANDS - 1)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, ncol=3)
    axes.set_title("DCO tuning, schematic transistors, every band at fine 0 and 511", fontsize=10)
    drawn = "Drawn by scripts/plot_dco_tuning.py from " + ", ".join(arguments.sets)
    figure.text(0.01, 0.01, "\n".join([drawn] + sources), fontsize=6, va="bottom")
    figure.subplots_adjust(bottom=0.2)
    figure.savefig(arguments.output, dpi=120)


if __name__ == "__main__":
    main()

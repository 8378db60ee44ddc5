#!/usr/bin/env python3
import argparse
import csv
import math
import sys

try:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError as error:
    sys.exit(f"plot_tdc_inl: {error} (install it with python3 -m pip install matplotlib)")

CODES = 84
LIMIT_LSB = 1.5


class TableError(Exception):
    pass


def read_table(path):
    """INL by code for each seed from the tdc_mismatch bench's inl_by_code.csv."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    with handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][0] != "code" or len(rows[0]) < 2:
        raise TableError(f"{path}: no header 'code,seed...'")
    seeds = rows[0][1:]
    columns = [[] for _ in seeds]
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(seeds) + 1:
            raise TableError(f"{path} line {number}: {len(row)} fields, expected {len(seeds) + 1}")
        # An empty field is a code that a seed with stuck arbiters lacks
        try:
            code = int(row[0])
            values = [float(field) if field != "" else math.nan for field in row[1:]]
        except ValueError:
            raise TableError(f"{path} line {number}: not a number")
        if code != number - 2:
            raise TableError(f"{path} line {number}: code {code} out of order")
        if not all(math.isfinite(value) for value, field in zip(values, row[1:]) if field != ""):
            raise TableError(f"{path} line {number}: not a finite number")
        for column, value in zip(columns, values):
            column.append(value)
    if len(rows) - 1 != CODES:
        raise TableError(f"{path}: {len(rows) - 1} codes, expected {CODES}")
    return seeds, columns


def plot(seeds, columns, target, title):
    figure, axes = plt.subplots(figsize=(7.5, 4.2), dpi=100)
    codes = range(CODES)
    for seed, column in zip(seeds, columns):
        axes.plot(codes, column, linewidth=0.9, label=seed)
    for level in (LIMIT_LSB, -LIMIT_LSB):
        axes.axhline(level, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB of each seed's fitted step)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=5, loc="best")
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(description="INL by code over the tdc_mismatch bench's seeds")
    parser.add_argument("table")
    parser.add_argument("target")
    parser.add_argument("--title", required=True)
    arguments = parser.parse_args()
    try:
        seeds, columns = read_table(arguments.table)
    except TableError as error:
        sys.exit(f"plot_tdc_inl: {error}")
    plot(seeds, columns, arguments.target, arguments.title)


if __name__ == "__main__":
    main()

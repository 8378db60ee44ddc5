#!/usr/bin/env python3
import argparse
import math
import sys

try:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
except ImportError as error:
    sys.exit(f"plot_lock: {error} (install it with python3 -m pip install matplotlib)")

STEP_PS = 2.75
EARLY = 0.5e-9
LATE = 1.5e-9
CODE_LEAD = 50e-12
SETTLED = 8
SIGNALS = ("ref", "div_clk", "code", "finecode", "idd")


class WaveError(Exception):
    pass


def read_waves(path):
    try:
        handle = open(path, "r")
    except OSError as error:
        raise WaveError(f"cannot read waveform file {path}: {error.strerror}")

    rows = []
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(SIGNALS):
                raise WaveError(f"{path} line {number}: {len(fields)} columns, expected {2 * len(SIGNALS)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveError(f"{path} line {number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise WaveError(f"{path} line {number}: non-finite value: {line.strip()}")
            if values[0::2].count(values[0]) != len(SIGNALS):
                raise WaveError(f"{path} line {number}: the time columns differ")
            rows.append(values)

    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two samples")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(SIGNALS)}


# Same interpolation as loopmeasure::crossings
def crossings(time, values, level, direction):
    before, after = values[:-1], values[1:]
    if direction == "rise":
        found = (before < level) & (after >= level)
    else:
        found = (before > level) & (after <= level)
    index = np.nonzero(found)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# Cycles without exactly one DIV edge in the window are left blank (NaN)
# rather than failing, because they are expected while the loop acquires.
def phase_errors(ref_edges, div_edges):
    errors = np.full(len(ref_edges), np.nan)
    for k, tref in enumerate(ref_edges):
        found = div_edges[(div_edges > tref - EARLY) & (div_edges <= tref + LATE)]
        if len(found) == 1:
            errors[k] = found[0] - tref
    return errors


def lock_data(time, waves, vdd):
    half = vdd / 2.0
    ref_rise = crossings(time, waves["ref"], half, "rise")
    ref_rise = ref_rise[ref_rise + LATE <= time[-1]]
    if len(ref_rise) < SETTLED:
        raise WaveError(f"only {len(ref_rise)} complete REF cycles in the run, {SETTLED} needed")

    div_rise = crossings(time, waves["div_clk"], half, "rise")
    errors = phase_errors(ref_rise, div_rise) * 1e12
    blank = int(np.count_nonzero(np.isnan(errors)))
    if np.any(np.isnan(errors[-SETTLED:])):
        raise WaveError(f"the last {SETTLED} REF cycles do not all have one DIV edge in their window")
    settled = float(np.mean(errors[-SETTLED:]))

    ref_fall = crossings(time, waves["ref"], half, "fall")
    ref_fall = ref_fall[(ref_fall - CODE_LEAD >= time[0]) & (ref_fall > ref_rise[0])]
    if not len(ref_fall):
        raise WaveError("no REF falling edge after the first rising one")
    instants = ref_fall - CODE_LEAD
    codes = np.interp(instants, time, waves["code"])
    fine = np.interp(instants, time, waves["finecode"])
    fall_cycles = np.searchsorted(ref_rise, ref_fall) - 1

    return {
        "errors": errors,
        "blank": blank,
        "settled": settled,
        "cycles": np.arange(len(ref_rise)),
        "fall_cycles": fall_cycles,
        "codes": codes,
        "fine": fine,
    }


def plot(data, title, target):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(9, 6), dpi=100, sharex=True)
    figure.suptitle(title, fontsize=11)

    # PHASE ERROR
    band = 2 * STEP_PS
    settled = data["settled"]
    top.axhspan(settled - band, settled + band, color="tab:green", alpha=0.2,
                label=f"settled {settled:.1f} ps \u00b1 2 TDC steps")
    top.plot(data["cycles"], data["errors"], "o-", color="tab:blue", markersize=3, linewidth=1)
    top.set_ylabel("DIV \u2212 REF (ps)")
    top.grid(True, alpha=0.3)
    top.legend(loc="upper right", fontsize=8)
    if data["blank"]:
        top.text(0.01, 0.03, f"{data['blank']} cycles without a single DIV edge in the window",
                 transform=top.transAxes, fontsize=8)

    # CODES
    bottom.step(data["fall_cycles"], data["codes"], where="post", color="tab:blue", label="TDC code")
    bottom.set_ylabel("TDC code")
    bottom.set_xlabel("reference cycle")
    bottom.grid(True, alpha=0.3)
    fine_axis = bottom.twinx()
    fine_axis.step(data["fall_cycles"], data["fine"], where="post", color="tab:orange", label="fine code")
    fine_axis.set_ylabel("fine code")
    lines = bottom.get_lines() + fine_axis.get_lines()
    bottom.legend(lines, [line.get_label() for line in lines], loc="upper right", fontsize=8)

    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the lock transient of a whole-loop waveform file.")
    parser.add_argument("wavefile")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="names the run that wrote the waveform")
    parser.add_argument("--vdd", required=True, type=float, help="supply in volts")
    arguments = parser.parse_args()
    if not arguments.title.strip():
        parser.error("the title must name the run")
    if not (math.isfinite(arguments.vdd) and arguments.vdd > 0):
        parser.error("--vdd must be a positive number")

    try:
        time, waves = read_waves(arguments.wavefile)
        data = lock_data(time, waves, arguments.vdd)
        plot(data, arguments.title, arguments.png)
        print(f"{arguments.png}: {len(data['errors'])} REF cycles, settled at {data['settled']:.2f} ps")
    except (WaveError, OSError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

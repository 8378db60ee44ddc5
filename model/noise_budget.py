#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

SOURCES = [
    ("dco", "DCO device noise"),
    ("tdc_quant", "TDC quantization"),
    ("tdc_lines", "TDC lines and DLL, thermal"),
    ("divider_output", "Divider, mux and output buffer"),
    ("dco_quant", "DCO quantization"),
]

SCALARS = {
    "f_dco_hz", "f_ref_hz", "flicker_reference_hz", "tdc_conversion_jitter_s",
    "dll_jitter_s", "divider_edge_jitter_s", "output_edge_jitter_s",
}


# INPUT FILE

def read_inputs(path):
    data = {"corner": None, "run": None, "isf": [], "noise": []}
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            if data["run"] is None:
                data["run"] = text.lstrip("# ")
            continue
        fields = text.split()
        key = fields[0]
        try:
            if key == "corner" and len(fields) == 2:
                data["corner"] = fields[1]
            elif key in SCALARS and len(fields) == 2:
                data[key] = finite(fields[1])
            elif key == "isf" and len(fields) == 6:
                phase, value, charge, floor = (finite(x) for x in fields[2:])
                if charge <= 0 or floor < 0:
                    raise ValueError("charge or floor out of range")
                data["isf"].append((fields[1], phase, value, charge, floor))
            elif key == "noise" and len(fields) == 8:
                phase = finite(fields[1])
                sign = int(fields[4])
                white, flicker, slope = (finite(x) for x in fields[5:])
                if sign not in (-1, 1) or white < 0 or flicker < 0:
                    raise ValueError("sign or density out of range")
                data["noise"].append((phase, fields[2], fields[3], sign, white, flicker, slope))
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise SystemExit(f"{path}:{number}: cannot read '{text}' ({error})")
    missing = [key for key in sorted(SCALARS) if key not in data]
    if data["corner"] is None:
        missing.append("corner")
    if missing:
        raise SystemExit(f"{path}: missing {', '.join(missing)}")
    if not data["isf"] or not data["noise"]:
        raise SystemExit(f"{path}: no isf or no noise lines")
    return data


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"not finite: {text}")
    return value


# IMPULSE SENSITIVITY

def isf_tables(rows):
    """Periodic ISF per node from the single-size kicks, and the larger kicks kept apart."""
    charges = sorted({row[3] for row in rows})
    base = charges[0]
    tables, checks = {}, []
    for node, phase, value, charge, floor in rows:
        if charge == base:
            tables.setdefault(node, []).append((phase % 1.0, value, floor))
        else:
            checks.append((node, phase % 1.0, value))
    for node in tables:
        tables[node].sort()
        if len(tables[node]) < 4:
            raise SystemExit(f"node {node} has only {len(tables[node])} kicks")
    return tables, checks


def isf_at(table, phase):
    phases = np.array([row[0] for row in table])
    values = np.array([row[1] for row in table])
    return np.interp(np.asarray(phase) % 1.0, phases, values, period=1.0)


def isf_summary(tables):
    grid = (np.arange(400) + 0.5) / 400
    return {node: (float(np.sqrt(np.mean(isf_at(t, grid) ** 2))), float(np.mean(isf_at(t, grid))),
                   max(row[2] for row in t)) for node, t in tables.items()}


def linearity(tables, checks):
    """Largest departure of a larger kick's sensitivity from the small-kick ISF, as a share of the largest ISF."""
    if not checks:
        raise SystemExit("no larger kicks to check the ISF's linearity")
    peak = max(abs(row[1]) for table in tables.values() for row in table)
    worst = 0.0
    for node, phase, value in checks:
        if node not in tables:
            raise SystemExit(f"check kick on {node}, which has no ISF")
        worst = max(worst, abs(value - float(isf_at(tables[node], phase))) / peak)
    return worst


# DCO PHASE NOISE

def dco_coefficients(data, tables):
    """White and flicker coefficients of the DCO's phase PSD, after Hajimiri and Lee.

    S_phi(f) = (white + flicker * (f1 / f) ** slope) / (2 pi f) ** 2, single-sided, with each
    device's noise at each frozen bias point weighted by the ISF of the nodes that it reaches.
    """
    devices = {}
    for phase, device, node, sign, white, flicker, slope in data["noise"]:
        if node not in tables:
            raise SystemExit(f"noise reaches node {node}, which has no ISF")
        gamma = float(isf_at(tables[node], phase))
        entry = devices.setdefault(device, {})
        white_sum, flicker_sum, slopes = entry.get(phase, (0.0, 0.0, []))
        entry[phase] = (white_sum + sign * gamma * math.sqrt(white),
                        flicker_sum + sign * gamma * math.sqrt(flicker), slopes + [(flicker, slope)])
    phases = sorted({row[0] for row in data["noise"]})
    white_total = 0.0
    flicker_total = 0.0
    weighted_slope = 0.0
    for device, entry in devices.items():
        white = [entry.get(p, (0.0, 0.0, []))[0] for p in phases]
        flicker = [entry.get(p, (0.0, 0.0, []))[1] for p in phases]
        white_total += float(np.mean(np.square(white)))
        term = float(np.mean(flicker)) ** 2
        flicker_total += term
        pairs = [pair for p in entry.values() for pair in p[2]]
        weight = sum(w for w, s in pairs)
        if weight > 0:
            weighted_slope += term * sum(w * s for w, s in pairs) / weight
    slope = weighted_slope / flicker_total if flicker_total > 0 else 1.0
    return white_total, flicker_total, slope


def dco_phase_psd(f, coefficients, reference):
    white, flicker, slope = coefficients
    return (white + flicker * (reference / f) ** slope) / (2 * math.pi * f) ** 2


# LOOP

def loop_gain(f, gain, zero_hz, delay_cycles, f_ref):
    """Open-loop gain of the sampled loop: PI filter, delay, then the DCO integrating over each cycle."""
    z1 = np.exp(-2j * math.pi * f / f_ref)
    a = 2 * math.pi * zero_hz / f_ref
    whole = math.floor(delay_cycles)
    part = delay_cycles - whole
    dco = z1 ** (whole + 1) * ((1 - part) + part * z1) / (1 - z1)
    return gain * (1 + a / (1 - z1)) * dco


def shaped(f, params, f_ref):
    loop = loop_gain(f, params["gain"], params["zero_hz"], params["delay_cycles"], f_ref)
    return np.abs(loop / (1 + loop)) ** 2, np.abs(1 / (1 + loop)) ** 2


def bandwidth(params, f_ref):
    f = np.logspace(5, math.log10(f_ref / 2), 4000)
    low, _ = shaped(f, params, f_ref)
    peak = float(10 * np.log10(low.max()))
    below = np.nonzero(low < 0.5)[0]
    return (float(f[below[0]]) if len(below) else float("nan")), peak


def budget(data, params, low=1e6, high=200e6, points=2000):
    """Time PSD of every source at the output, single-sided in s^2/Hz, on a log grid."""
    f_ref = data["f_ref_hz"]
    f_dco = data["f_dco_hz"]
    tables, _ = isf_tables(data["isf"])
    coefficients = dco_coefficients(data, tables)
    f = np.logspace(math.log10(low), math.log10(high), points)
    low_pass, high_pass = shaped(f, params, f_ref)
    z1 = np.exp(-2j * math.pi * f / f_ref)

    tdc_quant = (params["step_ps"] * 1e-12) ** 2 / 12
    tdc_lines = data["tdc_conversion_jitter_s"] ** 2 + data["dll_jitter_s"] ** 2
    per_cycle = (params["fine_step_hz"] / f_ref / f_dco) ** 2 / 12
    psd = {
        "dco": dco_phase_psd(f, coefficients, data["flicker_reference_hz"]) / (2 * math.pi * f_dco) ** 2 * high_pass,
        "tdc_quant": 2 * tdc_quant / f_ref * low_pass,
        "tdc_lines": 2 * tdc_lines / f_ref * low_pass,
        "divider_output": 2 * data["divider_edge_jitter_s"] ** 2 / f_ref * low_pass
        + 2 * data["output_edge_jitter_s"] ** 2 / f_dco * np.ones_like(f),
        "dco_quant": 2 * per_cycle / f_ref / np.abs(1 - z1) ** 2 * high_pass,
    }
    return f, psd, coefficients, tables


def integrate(f, psd):
    return float(np.sqrt(np.trapezoid(psd, f)))


# OUTPUT

def main(argv=None):
    parser = argparse.ArgumentParser(description="Integrated jitter of KADRA from the DCO's impulse sensitivity and device noise")
    parser.add_argument("inputs")
    parser.add_argument("--gain", type=float, required=True)
    parser.add_argument("--zero-hz", type=float, required=True)
    parser.add_argument("--delay-cycles", type=float, required=True)
    parser.add_argument("--step-ps", type=float, required=True)
    parser.add_argument("--fine-step-hz", type=float, required=True)
    parser.add_argument("--origin", default="", help="where the loop parameters come from, printed as given")
    parser.add_argument("--table", help="write the phase noise by source to this file")
    args = parser.parse_args(argv)
    for name in ("gain", "zero_hz", "delay_cycles", "step_ps", "fine_step_hz"):
        value = getattr(args, name)
        if not math.isfinite(value) or value < 0 or (value == 0 and name != "delay_cycles"):
            raise SystemExit(f"--{name.replace('_', '-')} must be positive, not {value}")

    data = read_inputs(args.inputs)
    params = vars(args)
    f, psd, coefficients, tables = budget(data, params)
    shares = {name: integrate(f, psd[name]) for name, _ in SOURCES}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    reference = data["flicker_reference_hz"]
    width, peak = bandwidth(params, data["f_ref_hz"])
    _, checks = isf_tables(data["isf"])

    print("Jitter estimate from the DCO's simulated impulse sensitivity and .noise device noise at frozen")
    print("bias points, with quantization and path terms; ngspice's devices are silent in transient, so no")
    print(f"transient run gives random jitter. Corner {data['corner']}, {data['run']}.")
    print(f"Loop: G {args.gain:.4g}, zero {args.zero_hz / 1e6:.3g} MHz, delay {args.delay_cycles:g} cycles, "
          f"TDC step {args.step_ps:.4g} ps, fine step {args.fine_step_hz / 1e6:.4g} MHz {args.origin}".rstrip())
    for node, (rms, mean, floor) in sorted(isf_summary(tables).items()):
        print(f"ISF {node}: rms {rms * 1e-15:.4f} rad/fC, dc {mean * 1e-15:+.4f} rad/fC, floor {floor * 1e-15:.4f} rad/fC")
    for label, offset in (("1mhz", 1e6), ("10mhz", 10e6), ("100mhz", 100e6)):
        value = dco_phase_psd(offset, coefficients, reference) / 2
        print(f"dco_pn_{label}_dbc = {10 * math.log10(value):.2f}")
    print(f"isf_check_pct = {100 * linearity(tables, checks):.2f}")
    print(f"closed_loop_bw_mhz = {width / 1e6:.2f}")
    print(f"closed_loop_peaking_db = {peak:.2f}")
    print("Source                          rms ps   share of variance")
    for name, label in SOURCES:
        print(f"  {label:<30} {shares[name] * 1e12:6.3f}   {100 * shares[name] ** 2 / total ** 2:5.1f} %")
    for name, label in SOURCES:
        print(f"jitter_{name}_ps = {shares[name] * 1e12:.4f}")
    print(f"jitter_ps = {total * 1e12:.4f}")

    if args.table:
        with open(args.table, "w") as out:
            out.write(f"# phase noise at the output by source, dBc/Hz, corner {data['corner']}, {data['run']}, "
                      f"loop G {args.gain:.4g}, zero {args.zero_hz / 1e6:.3g} MHz, delay {args.delay_cycles:g} cycles, "
                      f"TDC step {args.step_ps:.4g} ps, fine step {args.fine_step_hz / 1e6:.4g} MHz {args.origin}".rstrip() + "\n")
            out.write("# offset_hz free_running_dco " + " ".join(name for name, _ in SOURCES) + "\n")
            free = dco_phase_psd(f, coefficients, reference) / 2
            omega = 2 * math.pi * data["f_dco_hz"]
            for i, offset in enumerate(f):
                values = [free[i]] + [psd[name][i] * omega ** 2 / 2 for name, _ in SOURCES]
                out.write(f"{offset:.6e} " + " ".join(f"{10 * math.log10(max(v, 1e-30)):.3f}" for v in values) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

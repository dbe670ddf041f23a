#!/usr/bin/env python3
# ==============================================================================
# fit.py                         corner file from the model bench's runs
# ==============================================================================

import argparse
import math
import re
import sys

import numpy as np


NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")
LOAD_SLOPE_LIMIT = 0.2
FILTER_ERROR_LIMIT = 0.02


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise ValueError(f"{where}: not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{where}: not finite: {text!r}")
    return value


def data_lines(path):
    """(where, fields, line) for each line of path that holds data, with the
    text after # dropped."""
    with open(path) as handle:
        for index, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if fields:
                yield f"{path}:{index}", fields, line


def whole_number(text, where, name):
    if not re.fullmatch(r"[0-9]+", text):
        raise ValueError(f"{where}: {name} is not a whole number: {text!r}")
    return int(text)


# ------------------------------------------------------------------------------
# filter from its AC run
# ------------------------------------------------------------------------------
def read_ac(path):
    """wrdata columns: frequency, real and imaginary impedance at vctrl (Ohm),
    real and imaginary vtune over vctrl."""
    rows = []
    with open(path) as handle:
        for index, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or not NUMBER.fullmatch(fields[0]):
                continue
            if len(fields) != 5:
                raise ValueError(f"{path}:{index}: expected 5 columns, found {len(fields)}")
            rows.append([number(text, f"{path}:{index}") for text in fields])
    if len(rows) < 10:
        raise ValueError(f"{path}: {len(rows)} frequencies, at least 10 needed")
    table = np.array(rows)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path}: frequencies must be positive and rise")
    return frequency, table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def _capacitances(omega, admittance, tau1, tau3):
    """Least-squares C1, C2, C3 for fixed time constants, on relative error."""
    basis = np.stack([1j * omega / (1 + 1j * omega * tau1), 1j * omega,
                      1j * omega / (1 + 1j * omega * tau3)], axis=1)
    weight = 1.0 / np.abs(admittance)
    matrix = basis * weight[:, None]
    target = admittance * weight
    stacked = np.concatenate((matrix.real, matrix.imag))
    values = np.linalg.lstsq(stacked, np.concatenate((target.real, target.imag)), rcond=None)[0]
    error = np.max(np.abs(basis @ values - admittance) * weight)
    return values, error


def fit_filter(frequency, impedance, transfer):
    """R1, C1, C2, R3 and C3 of the third-order filter (Ohm and F) that match
    the impedance at vctrl and the transfer to vtune, and the largest
    relative error of the fitted admittance."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    if np.any(impedance == 0) or np.any(transfer == 0):
        raise ValueError("filter run holds a zero impedance or transfer")

    # vtune over vctrl is one pole, R3 C3
    excess = 1.0 / transfer - 1.0
    tau3 = float(np.sum(omega * excess.imag) / np.sum(omega ** 2))
    if tau3 <= 0:
        raise ValueError("filter transfer to vtune has no pole")

    # R1 C1 by golden-section search on a log scale
    admittance = 1.0 / impedance
    low, high = math.log(1e-9), math.log(1e-4)
    ratio = (math.sqrt(5) - 1) / 2
    cost = lambda value: _capacitances(omega, admittance, math.exp(value), tau3)[1]
    a = high - ratio * (high - low)
    b = low + ratio * (high - low)
    cost_a, cost_b = cost(a), cost(b)
    for _ in range(80):
        if cost_a < cost_b:
            high, b, cost_b = b, a, cost_a
            a = high - ratio * (high - low)
            cost_a = cost(a)
        else:
            low, a, cost_a = a, b, cost_b
            b = low + ratio * (high - low)
            cost_b = cost(b)
    tau1 = math.exp(0.5 * (low + high))
    (c1, c2, c3), error = _capacitances(omega, admittance, tau1, tau3)
    if min(c1, c2, c3) <= 0:
        raise ValueError(f"filter fit gives a capacitance that is not positive: {c1:.3g}, {c2:.3g}, {c3:.3g} F")
    return dict(r1=tau1 / c1, c1=c1, c2=c2, r3=tau3 / c3, c3=c3, error=error)


# ------------------------------------------------------------------------------
# oscillator: bare tank points moved onto the loaded tank
# ------------------------------------------------------------------------------
def load_offsets(bare, loaded, slope=None):
    """The divider and buffer inputs add capacitance across the tank, which
    moves 1/f^2 by an amount that changes only slowly with vtune. From the
    anchors (band, vtune, loaded Hz) and the bare points at the same band and
    vtune, fit that offset as a + b vtune. With a single vtune among the
    anchors, slope gives b. Returns (a, b) and the largest error in Hz of
    the fit at the anchors."""
    rows = []
    for band, vtune, frequency in loaded:
        if (band, vtune) not in bare:
            raise ValueError(f"anchor band {band} at {vtune} V has no bare point")
        rows.append((vtune, frequency ** -2 - bare[(band, vtune)] ** -2, frequency, bare[(band, vtune)]))
    if not rows:
        raise ValueError("no loaded anchor")
    voltages = np.array([row[0] for row in rows])
    offsets = np.array([row[1] for row in rows])
    if np.ptp(voltages) > 0:
        b, a = np.polyfit(voltages, offsets, 1)
    elif slope is not None:
        b = slope
        a = float(np.mean(offsets - b * voltages))
    else:
        raise ValueError("anchors at one vtune and no slope given")
    error = 0.0
    for vtune, _, frequency, plain in rows:
        moved = (plain ** -2 + a + b * vtune) ** -0.5
        error = max(error, abs(moved - frequency))
    return (float(a), float(b)), error


def move(frequency, vtune, offset):
    a, b = offset
    value = frequency ** -2 + a + b * vtune
    if value <= 0:
        raise ValueError("load offset leaves no frequency")
    return value ** -0.5


def complete_bands(rows, points):
    """All 16 bands at the tuning points. rows maps a band to its frequencies
    at the three points, or to a single frequency at the middle point. A
    band with one frequency takes the tuning curve of the nearest full band,
    shifted in 1/f^2 to meet its own middle frequency, and a band with none
    takes its middle frequency by linear interpolation of 1/f^2 over the
    band code."""
    full = {band: row for band, row in rows.items() if len(row) == 3}
    if not full:
        raise ValueError("no band measured at all three tuning points")
    middle = {band: (row[1] if len(row) == 3 else row[0]) for band, row in rows.items()}
    for band, row in rows.items():
        if len(row) not in (1, 3):
            raise ValueError(f"band {band}: {len(row)} frequencies")
    known = sorted(middle)
    if len(known) < 2:
        raise ValueError("at least two bands needed to fill the band table")
    result = {}
    for band in range(16):
        if band in full:
            result[band] = list(full[band])
            continue
        if band in middle:
            centre = middle[band]
        else:
            inverse = np.interp(band, known, [middle[item] ** -2 for item in known])
            if band < known[0] or band > known[-1]:
                nearest = sorted(known, key=lambda item: abs(item - band))[:2]
                slope = (middle[nearest[1]] ** -2 - middle[nearest[0]] ** -2) / (nearest[1] - nearest[0])
                inverse = middle[nearest[0]] ** -2 + slope * (band - nearest[0])
            centre = inverse ** -0.5
        nearest = min(full, key=lambda item: abs(item - band))
        shift = centre ** -2 - full[nearest][1] ** -2
        result[band] = [(value ** -2 + shift) ** -0.5 for value in full[nearest]]
    return result


# ------------------------------------------------------------------------------
# pump table
# ------------------------------------------------------------------------------
def pump_table(rows):
    """rows of (code, vctrl, up A, down A): the voltages, and for each code
    the up and down currents in the order of the voltages."""
    voltages = sorted({row[1] for row in rows})
    codes = sorted({row[0] for row in rows})
    up = {}
    down = {}
    for code in codes:
        found = {row[1]: row for row in rows if row[0] == code}
        if sorted(found) != voltages or len(found) != sum(1 for row in rows if row[0] == code):
            raise ValueError(f"pump code {code} not measured once at every vctrl")
        up[code] = [found[vtune][2] for vtune in voltages]
        down[code] = [found[vtune][3] for vtune in voltages]
        if min(up[code] + down[code]) <= 0:
            raise ValueError(f"pump code {code}: a current is not positive")
    return voltages, up, down


def mismatch_pct(up, down):
    """Largest up/down mismatch against their mean, signed, over the table."""
    worst = 0.0
    for code in up:
        for a, b in zip(up[code], down[code]):
            value = 200.0 * (a - b) / (a + b)
            if abs(value) > abs(worst):
                worst = value
    return worst


def dac_error_pct(voltages, up, down):
    """Largest deviation of the measured codes from a straight line in code,
    at each vctrl and for each direction, against the line's value."""
    codes = sorted(up)
    if len(codes) < 3:
        return 0.0
    worst = 0.0
    for table in (up, down):
        for index in range(len(voltages)):
            currents = np.array([table[code][index] for code in codes])
            line = np.polyval(np.polyfit(codes, currents, 1), codes)
            worst = max(worst, float(np.max(np.abs(currents / line - 1))) * 100)
    return worst


# ------------------------------------------------------------------------------
# raw measurement file
# ------------------------------------------------------------------------------
def read_raw(path):
    raw = dict(corner=None, vdd=None, temperature=None, points=None, delays={},
               bare={}, loaded={}, pump={}, filter={})
    for where, fields, line in data_lines(path):
        name = fields[0]
        if name == "corner" and len(fields) == 2:
            raw["corner"] = fields[1]
        elif name == "vdd_v" and len(fields) == 2:
            raw["vdd"] = number(fields[1], where)
        elif name == "temperature_c" and len(fields) == 2:
            raw["temperature"] = number(fields[1], where)
        elif name == "tune_points_v" and len(fields) == 4:
            raw["points"] = [number(text, where) for text in fields[1:]]
        elif name in ("divider_delay_ps", "reset_delay_ps") and len(fields) == 2:
            raw["delays"][name] = number(fields[1], where)
        elif name == "osc" and len(fields) == 6 and fields[1] in ("bare", "loaded"):
            temperature, band, vtune, frequency = (number(text, where) for text in fields[2:])
            if band != int(band) or not 0 <= band <= 15 or frequency <= 0:
                raise ValueError(f"{where}: bad oscillator point")
            table = raw[fields[1]].setdefault(temperature, {})
            if (int(band), vtune) in table:
                raise ValueError(f"{where}: point given twice")
            table[(int(band), vtune)] = frequency
        elif name == "pump" and len(fields) == 6:
            temperature, code, vtune, up, down = (number(text, where) for text in fields[1:])
            if code != int(code):
                raise ValueError(f"{where}: bad pump code")
            raw["pump"].setdefault(temperature, []).append((int(code), vtune, up, down))
        elif name == "filter" and len(fields) == 3:
            raw["filter"][number(fields[1], where)] = fields[2]
        else:
            raise ValueError(f"{where}: unparsed line: {line.strip()!r}")
    for key in ("corner", "vdd", "temperature", "points"):
        if raw[key] is None:
            raise ValueError(f"{path}: missing {key}")
    for key in ("divider_delay_ps", "reset_delay_ps"):
        if key not in raw["delays"]:
            raise ValueError(f"{path}: missing {key}")
    if raw["temperature"] not in raw["bare"]:
        raise ValueError(f"{path}: no oscillator points at the corner's temperature")
    if raw["temperature"] not in raw["loaded"]:
        raise ValueError(f"{path}: no loaded anchor at the corner's temperature")
    for temperature in raw["bare"]:
        for key in ("pump", "filter"):
            if temperature not in raw[key]:
                raise ValueError(f"{path}: no {key} data at {temperature:g} C")
    return raw


def band_rows(bare, points, offset):
    rows = {}
    for (band, vtune), frequency in bare.items():
        rows.setdefault(band, {})[vtune] = move(frequency, vtune, offset)
    result = {}
    for band, found in rows.items():
        if all(point in found for point in points):
            result[band] = [found[point] for point in points]
        elif points[1] in found:
            result[band] = [found[points[1]]]
    return result


def write_corner(raw, path):
    """Corner file in the format of run.read_corner, and the fit figures."""
    points = raw["points"]
    figures = {}
    lines = []
    slope = None
    home_offset = None
    temperatures = [raw["temperature"]] + sorted(item for item in raw["bare"] if item != raw["temperature"])
    for position, temperature in enumerate(temperatures):
        tag = f"{'m' if temperature < 0 else ''}{abs(temperature):g}c"
        bare = raw["bare"][temperature]
        if temperature in raw["loaded"]:
            loaded = [(band, vtune, frequency) for (band, vtune), frequency in raw["loaded"][temperature].items()]
            offset, error = load_offsets(bare, loaded, slope)
            shifts = [frequency - bare[(band, vtune)] for band, vtune, frequency in loaded]
            figures[f"load_shift_{tag}_mhz"] = float(np.mean(shifts)) / 1e6
            figures[f"load_fit_error_{tag}_mhz"] = error / 1e6
        elif position == 0:
            raise ValueError("no loaded anchor at the corner's temperature")
        else:
            offset = home_offset
        if position == 0:
            slope = offset[1]
            home_offset = offset

        rows = band_rows(bare, points, offset)
        bands = complete_bands(rows, points) if position == 0 else \
            {band: row for band, row in rows.items() if len(row) == 3}

        fit = fit_filter(*read_ac(raw["filter"][temperature]))
        if fit["error"] > FILTER_ERROR_LIMIT:
            raise ValueError(f"filter fit at {temperature:g} C is off by {100 * fit['error']:.1f} %")
        figures[f"filter_fit_error_{tag}_pct"] = 100 * fit["error"]
        voltages, up, down = pump_table(raw["pump"][temperature])
        figures[f"pump_mismatch_{tag}_pct"] = mismatch_pct(up, down)
        figures[f"pump_dac_error_{tag}_pct"] = dac_error_pct(voltages, up, down)

        if position == 0:
            if 32 not in up:
                raise ValueError("pump code 32 not measured at the corner's temperature")
            middle = 0.5 * raw["vdd"]
            lines += [f"corner            {raw['corner']}",
                      f"vdd_v             {raw['vdd']:.4f}",
                      f"temperature_c     {temperature:g}",
                      f"divider_delay_ps  {raw['delays']['divider_delay_ps']:.2f}",
                      f"reset_delay_ps    {raw['delays']['reset_delay_ps']:.2f}",
                      f"icp_up_32_ua      {np.interp(middle, voltages, up[32]) * 1e6:.4f}",
                      f"icp_down_32_ua    {np.interp(middle, voltages, down[32]) * 1e6:.4f}"]
            figures["icp_up_32_ua"] = float(np.interp(middle, voltages, up[32])) * 1e6
            figures["icp_down_32_ua"] = float(np.interp(middle, voltages, down[32])) * 1e6
            figures["r1_ohm"] = fit["r1"]
            figures["c1_pf"] = fit["c1"] * 1e12
            figures["c2_pf"] = fit["c2"] * 1e12
            figures["r3_ohm"] = fit["r3"]
            figures["c3_pf"] = fit["c3"] * 1e12
        else:
            lines += ["", f"at_temperature_c  {temperature:g}"]
        lines += [f"r1_ohm            {fit['r1']:.2f}",
                  f"c1_pf             {fit['c1'] * 1e12:.4f}",
                  f"c2_pf             {fit['c2'] * 1e12:.4f}",
                  f"r3_ohm            {fit['r3']:.2f}",
                  f"c3_pf             {fit['c3'] * 1e12:.4f}",
                  "pump_points_v     " + " ".join(f"{value:.4f}" for value in voltages)]
        for code in sorted(up):
            lines.append(f"pump_up   {code:2d}      " + " ".join(f"{value * 1e6:.4f}" for value in up[code]))
            lines.append(f"pump_down {code:2d}      " + " ".join(f"{value * 1e6:.4f}" for value in down[code]))
        lines.append("tune_points_v     " + " ".join(f"{value:.4f}" for value in points))
        for band in sorted(bands):
            lines.append(f"band {band:2d}           " + " ".join(f"{value / 1e9:.6f}" for value in bands[band]))
    with open(path, "w") as handle:
        handle.write("# block figures of one corner, written by model/fit.py from the model bench's runs\n")
        handle.write("\n".join(lines) + "\n")
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Corner file from the model bench's runs")
    parser.add_argument("raw", help="measurements of the bench")
    parser.add_argument("corner", help="corner file to write")
    options = parser.parse_args(arguments)
    figures = write_corner(read_raw(options.raw), options.corner)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

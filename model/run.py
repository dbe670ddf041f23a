#!/usr/bin/env python3
# ==============================================================================
# run.py                         phase-domain model figures of one corner
# ==============================================================================

import argparse
import math
import os
import re
import sys
import time

import numpy as np

import coldstart
import loop as loopmodel
import spectrum


NOMINAL_HZ = 3.000e9
SPREAD_PPM = 4500
# The band search's target below 3.000 GHz; main() takes it from the RTL.
SEARCH_TARGET_PPM = 0
WINDOW_EDGE_V = 0.4
GAIN_LOW_V = 0.5
GAIN_HIGH_V = 1.3
LOCK_POINTS = 7
MIN_PERIODS = 32


# ------------------------------------------------------------------------------
# corner parameters
# ------------------------------------------------------------------------------
SCALARS = {
    "vdd_v": 1.0,
    "icp_up_32_ua": 1e-6,
    "icp_down_32_ua": 1e-6,
    "r1_ohm": 1.0,
    "c1_pf": 1e-12,
    "r3_ohm": 1.0,
    "c2_pf": 1e-12,
    "c3_pf": 1e-12,
}


NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")


def _number(text, where):
    if not NUMBER.fullmatch(text):
        raise ValueError(f"{where}: not a number: {text!r}")
    return float(text)


FILTER = ("r1_ohm", "c1_pf", "r3_ohm", "c2_pf", "c3_pf")
DELAYS = {"divider_delay_ps": 1e-12, "reset_delay_ps": 1e-12}


def _section(temperature):
    return dict(temperature=temperature, values={}, points=None, bands={},
                pump_points=None, pump={"up": {}, "down": {}})


def read_corner(path, partial=False):
    """Corner file: 'name value' lines, 'tune_points_v' with the tuning
    voltages, and 'band CODE GHz...' lines, one for each band.

    The lines before the first 'at_temperature_c' line describe the corner
    at its own temperature and hold all 16 bands. Each 'at_temperature_c T'
    line opens a section for another temperature with the filter, the pump
    table and the bands measured there. A pump table is a 'pump_points_v'
    line and 'pump_up CODE uA...' and 'pump_down CODE uA...' lines, one
    current for each point. With partial set, the filter and pump may be
    missing, as when the bench has measured only the oscillator.
    """
    corner = None
    temperature = None
    delays = {}
    sections = [_section(None)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            where = f"{path}:{number}"
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            name = fields[0]
            section = sections[-1]
            values = section["values"]
            main = len(sections) == 1
            if name == "corner" and len(fields) == 2 and main:
                corner = fields[1]
            elif name == "temperature_c" and len(fields) == 2 and main:
                temperature = _number(fields[1], where)
            elif name == "at_temperature_c" and len(fields) == 2:
                value = _number(fields[1], where)
                if any(item["temperature"] == value for item in sections[1:]) or value == temperature:
                    raise ValueError(f"{where}: temperature {fields[1]} given twice")
                if temperature is None:
                    raise ValueError(f"{where}: at_temperature_c needs temperature_c first")
                sections.append(_section(value))
            elif name in DELAYS and len(fields) == 2 and main:
                if name in delays:
                    raise ValueError(f"{where}: {name} given twice")
                delays[name] = _number(fields[1], where) * DELAYS[name]
            elif name in SCALARS and len(fields) == 2 and (main or name in FILTER):
                if name in values:
                    raise ValueError(f"{where}: {name} given twice")
                values[name] = _number(fields[1], where) * SCALARS[name]
            elif name == "tune_points_v" and len(fields) >= 3:
                if section["points"] is not None:
                    raise ValueError(f"{where}: tune_points_v given twice")
                section["points"] = [_number(text, where) for text in fields[1:]]
            elif name == "pump_points_v" and len(fields) >= 2:
                if section["pump_points"] is not None:
                    raise ValueError(f"{where}: pump_points_v given twice")
                section["pump_points"] = [_number(text, where) for text in fields[1:]]
            elif name in ("pump_up", "pump_down") and len(fields) >= 3:
                table = section["pump"][name[5:]]
                code = int(_number(fields[1], where))
                if str(code) != fields[1] or not loopmodel.CODE_MIN <= code <= loopmodel.CODE_MAX \
                        or code in table:
                    raise ValueError(f"{where}: bad or repeated pump code {fields[1]!r}")
                table[code] = [_number(text, where) * 1e-6 for text in fields[2:]]
            elif name == "band" and len(fields) >= 4:
                code = int(_number(fields[1], where))
                if str(code) != fields[1] or not 0 <= code <= 15 or code in section["bands"]:
                    raise ValueError(f"{where}: bad or repeated band code {fields[1]!r}")
                section["bands"][code] = [_number(text, where) * 1e9 for text in fields[2:]]
            else:
                raise ValueError(f"{where}: unparsed line: {line.strip()!r}")

    first = sections[0]
    first["temperature"] = temperature
    required = ["vdd_v"] if partial else list(SCALARS)
    missing = [name for name in required if name not in first["values"]]
    if corner is None:
        missing.append("corner")
    if first["points"] is None:
        missing.append("tune_points_v")
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if sorted(first["bands"]) != list(range(16)):
        raise ValueError(f"{path}: {len(first['bands'])} bands, expected codes 0 to 15")
    for section in sections:
        label = "" if section is first else f" at {section['temperature']:g} C"
        values = section["values"]
        if section is not first:
            need = [] if partial else [name for name in FILTER if name not in values]
            if section["points"] is None:
                need.append("tune_points_v")
            if need:
                raise ValueError(f"{path}: missing {', '.join(need)}{label}")
            if not section["bands"]:
                raise ValueError(f"{path}: no bands{label}")
        points = section["points"]
        if len(points) != 3 or not points[0] < points[1] < points[2]:
            raise ValueError(f"{path}: tune_points_v needs three rising voltages{label}")
        for code, row in section["bands"].items():
            if len(row) != 3:
                raise ValueError(f"{path}: band {code} needs three frequencies{label}")
        for name in values:
            if values[name] <= 0:
                raise ValueError(f"{path}: {name} must be positive{label}")
        pump = section["pump"]
        if pump["up"] or pump["down"] or section["pump_points"] is not None:
            grid = section["pump_points"]
            if grid is None or sorted(pump["up"]) != sorted(pump["down"]) or not pump["up"]:
                raise ValueError(f"{path}: pump table needs pump_points_v and both currents at each code{label}")
            if any(b <= a for a, b in zip(grid, grid[1:])):
                raise ValueError(f"{path}: pump_points_v must rise{label}")
            for direction in ("up", "down"):
                for code, row in pump[direction].items():
                    if len(row) != len(grid) or min(row) <= 0:
                        raise ValueError(f"{path}: pump_{direction} {code} needs {len(grid)} positive currents{label}")
        elif section is not first and not partial:
            raise ValueError(f"{path}: no pump table{label}")
    for section in sections[1:]:
        section["values"]["vdd_v"] = first["values"]["vdd_v"]
    return dict(corner=corner, delays=delays, sections=sections)


def read_parameters(path):
    """The corner at its own temperature: name, scalars, tuning points and the
    16 bands."""
    data = read_corner(path)
    first = data["sections"][0]
    return data["corner"], first["values"], first["points"], first["bands"]


# ------------------------------------------------------------------------------
# oscillator bands
# ------------------------------------------------------------------------------
class Band:
    """Parabola through the band's three tuning points."""

    def __init__(self, code, points, frequencies):
        self.code = code
        self.coefficients = np.polyfit(points, frequencies, 2)
        self.slope = np.polyder(self.coefficients)

    def frequency(self, vtune):
        return float(np.polyval(self.coefficients, vtune))

    def gain(self, vtune):
        return float(np.polyval(self.slope, vtune))

    def vtune_for(self, frequency, low, high):
        """Tuning voltage that gives frequency inside low to high, or None."""
        if self.gain(low) <= 0 or self.gain(high) <= 0:
            raise ValueError(f"band {self.code}: tuning curve not rising from {low} to {high} V")
        if not self.frequency(low) <= frequency <= self.frequency(high):
            return None
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(middle) < frequency:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


# ------------------------------------------------------------------------------
# loop cases after trim
# ------------------------------------------------------------------------------
FORCE_MID_V = 0.9


def pump_current(section, code, vtune):
    """Mean of the up and down currents (A) at a pump code and vctrl. Between
    measured codes the table is interpolated linearly, and a code outside
    them is refused. A corner without a table scales the code-32 currents."""
    if section["pump_points"] is None:
        values = section["values"]
        return code * 0.5 * (values["icp_up_32_ua"] + values["icp_down_32_ua"]) / 32
    grid = section["pump_points"]
    table = section["pump"]
    codes = sorted(table["up"])
    if not codes[0] <= code <= codes[-1]:
        raise ValueError(f"pump code {code} outside the measured codes {codes[0]} to {codes[-1]}"
                         f" at {section['temperature']:g} C")

    def mean(measured):
        return 0.5 * (float(np.interp(vtune, grid, table["up"][measured]))
                      + float(np.interp(vtune, grid, table["down"][measured])))

    upper = min(item for item in codes if item >= code)
    lower = max(item for item in codes if item <= code)
    if upper == lower:
        return mean(code)
    share = (code - lower) / (upper - lower)
    return (1 - share) * mean(lower) + share * mean(upper)


def make_loop(section, code, band, vtune, ratio):
    values = section["values"]
    return loopmodel.Loop(icp=pump_current(section, code, vtune), r1=values["r1_ohm"],
                          c1=values["c1_pf"], c2=values["c2_pf"], r3=values["r3_ohm"],
                          c3=values["c3_pf"], kvco=band.gain(vtune), n=ratio)


def check_bands(section):
    """Bands the band check can keep: the nearest on either side of the
    search target at the forced mid voltage."""
    target = NOMINAL_HZ * (1 - SEARCH_TARGET_PPM * 1e-6)
    points = section["points"]
    frequency = {code: Band(code, points, row).frequency(FORCE_MID_V) for code, row in section["bands"].items()}
    faster = [code for code in frequency if frequency[code] >= target]
    slower = [code for code in frequency if frequency[code] < target]
    picks = []
    if faster:
        picks.append(min(faster, key=lambda code: frequency[code]))
    if slower:
        picks.append(max(slower, key=lambda code: frequency[code]))
    return sorted(picks)


def trim_codes(band, failures):
    counts = loopmodel.gain_counts(band.frequency(GAIN_LOW_V), band.frequency(GAIN_HIGH_V))
    codes = []
    for count in counts:
        try:
            codes.append((count, loopmodel.trim_code(count)))
        except loopmodel.TrimFailed as failure:
            failures.append(f"band {band.code}: {failure}")
    return codes


def loop_cases(data):
    """Every band that holds 3.000 GHz and the spread range inside the tuning
    window at the corner's temperature, every gain count the sequencer can
    read in it, and lock points across the spread, each with the code the
    trim sets and the local gain. Then the bands the band check can keep,
    calibrated at the corner's temperature and run at each other measured
    temperature, where a lock point outside the window is counted and left
    out."""
    main = data["sections"][0]
    low = WINDOW_EDGE_V
    high = main["values"]["vdd_v"] - WINDOW_EDGE_V
    bottom = NOMINAL_HZ * (1 - SPREAD_PPM * 1e-6)
    spread = np.linspace(bottom, NOMINAL_HZ, LOCK_POINTS)
    cases = []
    failures = []
    outside = 0
    for code in range(16):
        band = Band(code, main["points"], main["bands"][code])
        if band.vtune_for(bottom, low, high) is None or band.vtune_for(NOMINAL_HZ, low, high) is None:
            continue
        for count, trim in trim_codes(band, failures):
            for frequency in spread:
                vtune = band.vtune_for(frequency, low, high)
                loop = make_loop(main, trim, band, vtune, frequency / spectrum.REFERENCE_HZ)
                cases.append(dict(band=code, count=count, code=trim, vtune=vtune, loop=loop,
                                  temperature=main["temperature"]))
    for section in data["sections"][1:]:
        for code in check_bands(main):
            calibrated = Band(code, main["points"], main["bands"][code])
            if code not in section["bands"]:
                raise ValueError(f"band {code} not measured at {section['temperature']:g} C")
            band = Band(code, section["points"], section["bands"][code])
            for count, trim in trim_codes(calibrated, failures):
                for frequency in spread:
                    vtune = band.vtune_for(frequency, low, high)
                    if vtune is None:
                        outside += 1
                        continue
                    loop = make_loop(section, trim, band, vtune, frequency / spectrum.REFERENCE_HZ)
                    cases.append(dict(band=code, count=count, code=trim, vtune=vtune, loop=loop,
                                      temperature=section["temperature"]))
    return cases, failures, outside


def spread_case(data):
    """The band the search aims at (nearest the target at 0.9 V), its rounded
    gain count and trim, and the lock point at mid-spread."""
    main = data["sections"][0]
    points, bands = main["points"], main["bands"]
    target = NOMINAL_HZ * (1 - SEARCH_TARGET_PPM * 1e-6)
    low = WINDOW_EDGE_V
    high = main["values"]["vdd_v"] - WINDOW_EDGE_V
    candidates = [Band(code, points, bands[code]) for code in range(16)]
    band = min(candidates, key=lambda item: abs(item.frequency(FORCE_MID_V) - target))
    vtune = band.vtune_for(target, low, high)
    if vtune is None:
        raise ValueError(f"band {band.code} cannot hold the middle of the spread")
    chord = (band.frequency(GAIN_HIGH_V) - band.frequency(GAIN_LOW_V)) / (GAIN_HIGH_V - GAIN_LOW_V)
    exact = (band.frequency(GAIN_HIGH_V) - band.frequency(GAIN_LOW_V)) / 30 * 1024 / spectrum.REFERENCE_HZ
    count = int(round(exact))
    trim = loopmodel.trim_code(count)
    loop = make_loop(main, trim, band, vtune, 30)
    return dict(band=band.code, count=count, code=trim, vtune=vtune, loop=loop, chord=chord)


# ------------------------------------------------------------------------------
# spread figures of one profile
# ------------------------------------------------------------------------------
def profile_figures(loop, ratios, min_periods, sweep_path=None):
    phase = spectrum.output_phase(loop, ratios)
    start, periods = spectrum.profile_window(ratios)
    start += -start % spectrum.DECIMATION
    if start + periods * spectrum.PROFILE_CYCLES > len(phase) - 1:
        periods -= 1
    if periods < min_periods:
        raise ValueError(f"{periods} whole profile periods, at least {min_periods} needed")
    length = periods * spectrum.PROFILE_CYCLES
    offsets, averages, peaks = spectrum.sweep(phase, start, length)
    average = -10.0 * math.log10(np.max(averages))
    peak = -10.0 * math.log10(np.max(peaks))
    if sweep_path is not None:
        with open(sweep_path, "w") as handle:
            handle.write("# offset from 3.000 GHz (MHz), power average and peak hold (dB against the unspread carrier)\n")
            for offset, power, held in zip(offsets, averages, peaks):
                handle.write(f"{offset / 1e6:.4f} {10 * math.log10(max(power, 1e-30)):.3f}"
                             f" {10 * math.log10(max(held, 1e-30)):.3f}\n")
    margin, depth = spectrum.ceiling_and_depth(phase)
    ppm = spectrum.filtered_ppm(phase)
    run_top = float(np.max(ppm[start:start + length - spectrum.AVERAGE_CYCLES]))

    # spread of the cusps from period to period, where a walking profile shows
    half = spectrum.PROFILE_CYCLES // 2
    bottoms = [np.min(ppm[start + index * spectrum.PROFILE_CYCLES - half:][:spectrum.PROFILE_CYCLES])
               for index in range(periods)]
    tops = [np.max(ppm[start + index * spectrum.PROFILE_CYCLES:][:spectrum.PROFILE_CYCLES])
            for index in range(periods)]
    stop_top = float(np.max(ppm[start + length:]))
    return dict(reduction=average, peak_hold=peak, margin=margin, depth=depth,
                periods=periods, run_top=run_top, stop_top=stop_top,
                bottom_walk=float(np.ptp(bottoms)), top_walk=float(np.ptp(tops)))


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------
def show(name, value, digits):
    value = round(value, digits) + 0.0
    print(f"{name} = {value:.{digits}f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Phase-domain model figures of one corner")
    parser.add_argument("parameters", help="corner file of block figures")
    parser.add_argument("hershey_kiss", help="divide sequence of the Hershey-Kiss profile")
    parser.add_argument("triangular", help="divide sequence of the triangular profile")
    parser.add_argument("--min-periods", type=int, default=MIN_PERIODS)
    parser.add_argument("--sequencer", default="rtl/lilac_sequencer.sv",
                        help="sequencer RTL whose parameters time the cold start")
    parser.add_argument("--spectra", help="folder for the analyser sweep of each profile")
    options = parser.parse_args(arguments)

    data = read_corner(options.parameters)
    corner = data["corner"]
    main_section = data["sections"][0]
    values, points, bands = main_section["values"], main_section["points"], main_section["bands"]
    sequencer = coldstart.read_sequencer(options.sequencer)
    global SEARCH_TARGET_PPM
    SEARCH_TARGET_PPM = sequencer["TARGET_PPM"]
    sequences = {"hk": spectrum.read_sequence(options.hershey_kiss),
                 "tri": spectrum.read_sequence(options.triangular)}

    # loop after trim
    cases, failures, outside = loop_cases(data)
    for failure in failures:
        print(f"trim failure: {failure}", file=sys.stderr)
    if not cases:
        raise ValueError(f"corner {corner}: no band holds 3.000 GHz and the spread range")
    bandwidths = [loopmodel.bandwidth_hz(case["loop"]) for case in cases]
    margins = [loopmodel.phase_margin_deg(case["loop"]) for case in cases]
    delay = 0.5 / spectrum.REFERENCE_HZ + data["delays"].get("divider_delay_ps", 0.0)
    sampled = [loopmodel.phase_margin_deg(case["loop"], delay) for case in cases]
    peaking = [loopmodel.peaking_db(case["loop"]) for case in cases]
    print(f"corner = {corner}")
    show("loop_cases", len(cases), 0)
    show("trim_failures", len(failures), 0)
    show("temperatures", len(data["sections"]), 0)
    show("lock_points_outside", outside, 0)
    show("bands_min", min(case["band"] for case in cases), 0)
    show("bands_max", max(case["band"] for case in cases), 0)
    show("code_min", min(case["code"] for case in cases), 0)
    show("code_max", max(case["code"] for case in cases), 0)
    show("bw_min_mhz", min(bandwidths) / 1e6, 3)
    show("bw_max_mhz", max(bandwidths) / 1e6, 3)
    show("pm_min_deg", min(margins), 2)
    show("pm_sampled_min_deg", min(sampled), 2)
    show("peaking_max_db", max(peaking), 2)
    for section in data["sections"]:
        temperature = section["temperature"]
        if temperature is None:
            continue
        tag = f"{'m' if temperature < 0 else ''}{abs(temperature):g}c"
        chosen = [index for index, item in enumerate(cases) if item["temperature"] == temperature]
        if chosen:
            show(f"bw_min_{tag}_mhz", min(bandwidths[index] for index in chosen) / 1e6, 3)
            show(f"bw_max_{tag}_mhz", max(bandwidths[index] for index in chosen) / 1e6, 3)
            show(f"pm_min_{tag}_deg", min(margins[index] for index in chosen), 2)
    for name in sorted(data["delays"]):
        show(name, data["delays"][name] / 1e-12, 1)

    # how far a loop gain 0.8 or 1.2 times moves the step response in 0.4 us
    case = spread_case(data)
    response = spectrum.step_response(case["loop"], 40)
    for scale, name in ((0.8, "step_change_low_pct"), (1.2, "step_change_high_pct")):
        moved = spectrum.step_response(case["loop"].scaled(icp=scale * case["loop"].icp), 40)
        show(name, 100 * float(np.max(np.abs(moved - response))), 1)

    # spread profiles through the loop
    show("spread_band", case["band"], 0)
    show("spread_gain_count", case["count"], 0)
    show("spread_code", case["code"], 0)
    show("spread_kvco_mhz_v", case["loop"].kvco / 1e6, 2)
    show("spread_bw_mhz", loopmodel.bandwidth_hz(case["loop"]) / 1e6, 3)
    show("spread_vtune_v", case["vtune"], 4)
    show("spread_chord_mhz_v", case["chord"] / 1e6, 3)

    # The ceiling and depth also run through the loops of least phase margin
    # and of least and greatest bandwidth, because the peaking sets the
    # overshoot at the stop. The depth shown is the one farthest from 4500 ppm.
    extremes = [cases[int(np.argmin(margins))]["loop"], cases[int(np.argmin(bandwidths))]["loop"],
                cases[int(np.argmax(bandwidths))]["loop"]]
    figures = {}
    for name, ratios in sequences.items():
        sweep_path = None if options.spectra is None else os.path.join(options.spectra, f"{name}_spectrum.txt")
        figures[name] = profile_figures(case["loop"], ratios, options.min_periods, sweep_path)
        result = figures[name]
        bounds = [spectrum.ceiling_and_depth(spectrum.output_phase(loop, ratios)) for loop in extremes]
        margin = min([result["margin"]] + [bound[0] for bound in bounds])
        depth = max([result["depth"]] + [bound[1] for bound in bounds], key=lambda value: abs(value - SPREAD_PPM))
        show(f"{name}_periods", result["periods"], 0)
        show(f"{name}_reduction_db", result["reduction"], 2)
        show(f"{name}_peak_hold_db", result["peak_hold"], 2)
        show(f"{name}_depth_ppm", depth, 1)
        show(f"{name}_spread_depth_ppm", result["depth"], 1)
        show(f"{name}_margin_ppm", margin, 2)
        show(f"{name}_spread_margin_ppm", result["margin"], 2)
        show(f"{name}_run_top_ppm", result["run_top"], 2)
        show(f"{name}_stop_top_ppm", result["stop_top"], 2)
        show(f"{name}_bottom_walk_ppm", result["bottom_walk"], 1)
        show(f"{name}_top_walk_ppm", result["top_walk"], 1)
    show("hk_advantage_db", figures["hk"]["reduction"] - figures["tri"]["reduction"], 2)

    # cold start in the searched band, spread off
    band = Band(case["band"], points, bands[case["band"]])
    vtune = band.vtune_for(NOMINAL_HZ, WINDOW_EDGE_V, values["vdd_v"] - WINDOW_EDGE_V)
    if vtune is None:
        raise ValueError(f"band {case['band']} cannot hold 3.000 GHz")
    closing = case["loop"].scaled(kvco=band.gain(vtune))
    before, trim, _ = coldstart.schedule_cycles(sequencer, case["code"])
    state = coldstart.release_state(closing, trim, vtune)
    acquisition, error = coldstart.acquire(closing, state, sequencer)
    show("cold_release_us", before / spectrum.REFERENCE_HZ * 1e6, 2)
    show("cold_acquire_us", acquisition / spectrum.REFERENCE_HZ * 1e6, 2)
    show("cold_error_periods", error, 2)
    show("cold_lock_us", (before + acquisition) / spectrum.REFERENCE_HZ * 1e6, 2)

    low, high = spectrum.division_range(*sequences.values())
    show("div_min", low, 0)
    show("div_max", high, 0)
    show("cpu_s", time.process_time(), 1)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, loopmodel.TrimFailed) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

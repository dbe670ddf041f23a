#!/usr/bin/env python3
# ==============================================================================
# run.py                         phase-domain model figures of one corner
# ==============================================================================

import argparse
import re
import sys
import time

import numpy as np

import coldstart
import loop as loopmodel
import spectrum


NOMINAL_HZ = 3.000e9
SPREAD_PPM = 4500
SEARCH_TARGET_PPM = 2250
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


def read_parameters(path):
    """Corner file: 'name value' lines, 'tune_points_v' with the tuning
    voltages, and one 'band CODE GHz...' line for each of the 16 bands."""
    values = {}
    bands = {}
    points = None
    corner = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            where = f"{path}:{number}"
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            name = fields[0]
            if name == "corner" and len(fields) == 2:
                corner = fields[1]
            elif name in SCALARS and len(fields) == 2:
                if name in values:
                    raise ValueError(f"{where}: {name} given twice")
                values[name] = _number(fields[1], where) * SCALARS[name]
            elif name == "tune_points_v" and len(fields) >= 3:
                points = [_number(text, where) for text in fields[1:]]
            elif name == "band" and len(fields) >= 4:
                code = int(_number(fields[1], where))
                if str(code) != fields[1] or not 0 <= code <= 15 or code in bands:
                    raise ValueError(f"{where}: bad or repeated band code {fields[1]!r}")
                bands[code] = [_number(text, where) * 1e9 for text in fields[2:]]
            else:
                raise ValueError(f"{where}: unparsed line: {line.strip()!r}")
    missing = [name for name in SCALARS if name not in values]
    if corner is None:
        missing.append("corner")
    if points is None:
        missing.append("tune_points_v")
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if sorted(bands) != list(range(16)):
        raise ValueError(f"{path}: {len(bands)} bands, expected codes 0 to 15")
    if len(points) != 3 or not points[0] < points[1] < points[2]:
        raise ValueError(f"{path}: tune_points_v needs three rising voltages")
    for code, row in bands.items():
        if len(row) != 3:
            raise ValueError(f"{path}: band {code} needs three frequencies")
    for name in values:
        if values[name] <= 0:
            raise ValueError(f"{path}: {name} must be positive")
    return corner, values, points, bands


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
def loop_cases(values, points, bands):
    """Every band that holds 3.000 GHz and the spread range inside the tuning
    window, every gain count the sequencer can read in it, and lock points
    across the spread, each with the code the trim sets and the local gain."""
    low = WINDOW_EDGE_V
    high = values["vdd_v"] - WINDOW_EDGE_V
    bottom = NOMINAL_HZ * (1 - SPREAD_PPM * 1e-6)
    lsb = 0.5 * (values["icp_up_32_ua"] + values["icp_down_32_ua"]) / 32
    cases = []
    failures = []
    for code in range(16):
        band = Band(code, points, bands[code])
        if band.vtune_for(bottom, low, high) is None or band.vtune_for(NOMINAL_HZ, low, high) is None:
            continue
        counts = loopmodel.gain_counts(band.frequency(GAIN_LOW_V), band.frequency(GAIN_HIGH_V))
        for count in counts:
            try:
                trim = loopmodel.trim_code(count)
            except loopmodel.TrimFailed as failure:
                failures.append(f"band {code}: {failure}")
                continue
            for frequency in np.linspace(bottom, NOMINAL_HZ, LOCK_POINTS):
                vtune = band.vtune_for(frequency, low, high)
                loop = loopmodel.Loop(icp=trim * lsb, r1=values["r1_ohm"], c1=values["c1_pf"],
                                      c2=values["c2_pf"], r3=values["r3_ohm"], c3=values["c3_pf"],
                                      kvco=band.gain(vtune), n=frequency / spectrum.REFERENCE_HZ)
                cases.append(dict(band=code, count=count, code=trim, vtune=vtune, loop=loop))
    return cases, failures


def spread_case(values, points, bands):
    """The band the search aims at (nearest the target at 0.9 V), its rounded
    gain count and trim, and the lock point at mid-spread."""
    target = NOMINAL_HZ * (1 - SEARCH_TARGET_PPM * 1e-6)
    low = WINDOW_EDGE_V
    high = values["vdd_v"] - WINDOW_EDGE_V
    candidates = [Band(code, points, bands[code]) for code in range(16)]
    band = min(candidates, key=lambda item: abs(item.frequency(0.9) - target))
    vtune = band.vtune_for(target, low, high)
    if vtune is None:
        raise ValueError(f"band {band.code} cannot hold the middle of the spread")
    exact = (band.frequency(GAIN_HIGH_V) - band.frequency(GAIN_LOW_V)) / 30 * 1024 / spectrum.REFERENCE_HZ
    count = int(round(exact))
    trim = loopmodel.trim_code(count)
    lsb = 0.5 * (values["icp_up_32_ua"] + values["icp_down_32_ua"]) / 32
    loop = loopmodel.Loop(icp=trim * lsb, r1=values["r1_ohm"], c1=values["c1_pf"],
                          c2=values["c2_pf"], r3=values["r3_ohm"], c3=values["c3_pf"],
                          kvco=band.gain(vtune), n=30)
    return dict(band=band.code, count=count, code=trim, vtune=vtune, loop=loop)


# ------------------------------------------------------------------------------
# spread figures of one profile
# ------------------------------------------------------------------------------
def profile_figures(loop, ratios, min_periods):
    phase = spectrum.output_phase(loop, ratios)
    start, periods = spectrum.profile_window(ratios)
    start += -start % spectrum.DECIMATION
    if start + periods * spectrum.PROFILE_CYCLES > len(phase) - 1:
        periods -= 1
    if periods < min_periods:
        raise ValueError(f"{periods} whole profile periods, at least {min_periods} needed")
    length = periods * spectrum.PROFILE_CYCLES
    average, peak = spectrum.reduction_db(phase, start, length)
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
    options = parser.parse_args(arguments)

    corner, values, points, bands = read_parameters(options.parameters)
    sequencer = coldstart.read_sequencer(options.sequencer)
    sequences = {"hk": spectrum.read_sequence(options.hershey_kiss),
                 "tri": spectrum.read_sequence(options.triangular)}

    # loop after trim
    cases, failures = loop_cases(values, points, bands)
    for failure in failures:
        print(f"trim failure: {failure}", file=sys.stderr)
    if not cases:
        raise ValueError(f"corner {corner}: no band holds 3.000 GHz and the spread range")
    bandwidths = [loopmodel.bandwidth_hz(case["loop"]) for case in cases]
    margins = [loopmodel.phase_margin_deg(case["loop"]) for case in cases]
    sampled = [loopmodel.phase_margin_deg(case["loop"], 0.5 / spectrum.REFERENCE_HZ) for case in cases]
    peaking = [loopmodel.peaking_db(case["loop"]) for case in cases]
    print(f"corner = {corner}")
    show("loop_cases", len(cases), 0)
    show("trim_failures", len(failures), 0)
    show("bands_min", min(case["band"] for case in cases), 0)
    show("bands_max", max(case["band"] for case in cases), 0)
    show("code_min", min(case["code"] for case in cases), 0)
    show("code_max", max(case["code"] for case in cases), 0)
    show("bw_min_mhz", min(bandwidths) / 1e6, 3)
    show("bw_max_mhz", max(bandwidths) / 1e6, 3)
    show("pm_min_deg", min(margins), 2)
    show("pm_sampled_min_deg", min(sampled), 2)
    show("peaking_max_db", max(peaking), 2)

    # how far a loop gain 0.8 or 1.2 times moves the step response in 0.4 us
    case = spread_case(values, points, bands)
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

    # The ceiling and depth also run through the loops of least phase margin
    # and of least and greatest bandwidth, because the peaking sets the
    # overshoot at the stop. The depth shown is the one farthest from 4500 ppm.
    extremes = [cases[int(np.argmin(margins))]["loop"], cases[int(np.argmin(bandwidths))]["loop"],
                cases[int(np.argmax(bandwidths))]["loop"]]
    figures = {}
    for name, ratios in sequences.items():
        figures[name] = profile_figures(case["loop"], ratios, options.min_periods)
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

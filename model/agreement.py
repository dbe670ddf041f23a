#!/usr/bin/env python3
# ==============================================================================
# agreement.py                   model against transistors on a frequency step
# ==============================================================================

import argparse
import math
import os
import sys

import numpy as np

import fit
import loop as loopmodel
import run as corners
import spectrum


RATIO = 30
GAIN_LOW = 0.25
GAIN_HIGH = 4.0
START_PHASE_LIMIT_S = 200e-12
START_CYCLES = 2
START_LIMIT = 0.3


# ------------------------------------------------------------------------------
# model loop from the bench's block runs
# ------------------------------------------------------------------------------
BLOCK_SCALARS = {"vdd_v": float, "band": int, "code": int, "vtune_lock_v": float}


def read_blocks(path):
    """Block measurements of one corner: supply, band, pump code and lock
    point, the band's tuning curve ('tune V Hz', three or more), the pump's
    up and down currents at the code ('pump V A A', two or more) and the
    filter's AC run ('filter PATH', relative to the file)."""
    blocks = dict(tune=[], pump=[], filter=None)
    for where, fields, line in fit.data_lines(path):
        name = fields[0]
        if name in BLOCK_SCALARS and len(fields) == 2:
            if name in blocks:
                raise ValueError(f"{where}: {name} given twice")
            if BLOCK_SCALARS[name] is int:
                blocks[name] = fit.whole_number(fields[1], where, name)
            else:
                blocks[name] = fit.number(fields[1], where)
        elif name == "tune" and len(fields) == 3:
            blocks["tune"].append(tuple(fit.number(text, where) for text in fields[1:]))
        elif name == "pump" and len(fields) == 4:
            blocks["pump"].append(tuple(fit.number(text, where) for text in fields[1:]))
        elif name == "filter" and len(fields) == 2 and blocks["filter"] is None:
            blocks["filter"] = os.path.join(os.path.dirname(os.path.abspath(path)), fields[1])
        else:
            raise ValueError(f"{where}: unparsed line: {line.strip()!r}")
    missing = [name for name in BLOCK_SCALARS if name not in blocks]
    if blocks["filter"] is None:
        missing.append("filter")
    if len(blocks["tune"]) < 3:
        missing.append("three tune points")
    if len(blocks["pump"]) < 2:
        missing.append("two pump points")
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if not 0 <= blocks["band"] <= 15:
        raise ValueError(f"{path}: band {blocks['band']} is not 0 to 15")
    if not loopmodel.CODE_MIN <= blocks["code"] <= loopmodel.CODE_MAX:
        raise ValueError(f"{path}: pump code {blocks['code']} is not "
                         f"{loopmodel.CODE_MIN} to {loopmodel.CODE_MAX}")
    for key in ("tune", "pump"):
        blocks[key].sort()
        voltages = [row[0] for row in blocks[key]]
        if any(b <= a for a, b in zip(voltages, voltages[1:])):
            raise ValueError(f"{path}: {key} points at the same voltage")
        if min(min(row[1:]) for row in blocks[key]) <= 0:
            raise ValueError(f"{path}: a {key} value is not positive")
    return blocks


def tuning_gain(tune, vtune):
    """Gain in Hz/V at vtune of the parabola through the tuning points nearest
    it, which must rise."""
    nearest = sorted(sorted(tune, key=lambda row: abs(row[0] - vtune))[:3])
    voltages = [row[0] for row in nearest]
    frequencies = [row[1] for row in nearest]
    if not voltages[0] <= vtune <= voltages[-1]:
        raise ValueError(f"lock point {vtune:.4f} V outside the tuning points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ValueError("tuning curve does not rise")
    slope = np.polyder(np.polyfit(voltages, frequencies, 2))
    return float(np.polyval(slope, vtune))


def pump_current(pump, vctrl):
    """Mean of up and down current at vctrl, from the pump points."""
    voltages = [row[0] for row in pump]
    if not voltages[0] <= vctrl <= voltages[-1]:
        raise ValueError(f"lock point {vctrl:.4f} V outside the pump points")
    up = np.interp(vctrl, voltages, [row[1] for row in pump])
    down = np.interp(vctrl, voltages, [row[2] for row in pump])
    return float(0.5 * (up + down)), float(up), float(down)


def block_loop(blocks):
    """Loop locked at 3.000 GHz at the bench's band and pump code, with the
    filter fitted to its AC run, the pump current and the band's gain at the
    lock point."""
    vtune = blocks["vtune_lock_v"]
    if not corners.WINDOW_EDGE_V <= vtune <= blocks["vdd_v"] - corners.WINDOW_EDGE_V:
        raise ValueError(f"lock point {vtune:.4f} V outside the tuning window")
    filter_fit = fit.fit_filter(*fit.read_ac(blocks["filter"]))
    if filter_fit["error"] > fit.FILTER_ERROR_LIMIT:
        raise ValueError(f"filter fit is off by {100 * filter_fit['error']:.1f} %")
    icp, up, down = pump_current(blocks["pump"], vtune)
    kvco = tuning_gain(blocks["tune"], vtune)
    model = loopmodel.Loop(icp=icp, r1=filter_fit["r1"], c1=filter_fit["c1"], c2=filter_fit["c2"],
                           r3=filter_fit["r3"], c3=filter_fit["c3"], kvco=kvco, n=RATIO)
    return dict(loop=model, band=blocks["band"], code=blocks["code"], vtune=vtune,
                up=up, down=down, filter_error=filter_fit["error"])


# ------------------------------------------------------------------------------
# transistor record
# ------------------------------------------------------------------------------
HEADER = {
    "ratio": int,
    "period_before_s": float,
    "period_after_s": float,
    "step_edge": int,
    "start_frequency_hz": float,
}
EDGES = ("ref", "osc", "fb")


def read_record(path):
    """Record of a step run: header values, and the times of the reference
    edges at the detector ('ref'), the rising tank crossings ('osc') and the
    divider edges ('fb'), one a line."""
    header = {}
    edges = {name: [] for name in EDGES}
    for where, fields, line in fit.data_lines(path):
        if len(fields) != 2 or not fit.NUMBER.fullmatch(fields[1]):
            raise ValueError(f"{where}: unparsed line: {line.strip()!r}")
        name, text = fields
        if name in HEADER:
            if name in header:
                raise ValueError(f"{where}: {name} given twice")
            if HEADER[name] is int:
                header[name] = fit.whole_number(text, where, name)
            else:
                header[name] = HEADER[name](text)
        elif name in edges:
            edges[name].append(float(text))
        else:
            raise ValueError(f"{where}: unknown name {name!r}")
    missing = [name for name in HEADER if name not in header]
    missing += [name for name in EDGES if not edges[name]]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    record = dict(header)
    for name in EDGES:
        times = np.array(edges[name])
        if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise ValueError(f"{path}: {name} times do not rise")
        record[name] = times
    check_record(record, path)
    return record


def check_record(record, where="record"):
    ref = record["ref"]
    step = record["step_edge"]
    before, after = record["period_before_s"], record["period_after_s"]
    if record["ratio"] < 2 or before <= 0 or after <= 0 or before == after:
        raise ValueError(f"{where}: ratio or periods out of range")
    if step < 1 or len(ref) < step + 4:
        raise ValueError(f"{where}: {len(ref)} reference edges for a step at edge {step}")
    periods = np.diff(ref)
    expected = np.where(np.arange(len(periods)) < step, before, after)
    if np.max(np.abs(periods - expected)) > 1e-3 * abs(before - after):
        raise ValueError(f"{where}: reference periods do not follow the step")
    osc = record["osc"]
    if osc[0] >= ref[0] or osc[-1] <= ref[-1]:
        raise ValueError(f"{where}: tank crossings do not cover the reference edges")


def oscillator_phase(osc, times):
    """Tank cycles at times, counted from the first crossing, with the
    fraction of the cycle in progress."""
    osc = np.asarray(osc, dtype=float)
    times = np.asarray(times, dtype=float)
    if np.any(times < osc[0]) or np.any(times >= osc[-1]):
        raise ValueError("time outside the tank crossings")
    index = np.searchsorted(osc, times, side="right") - 1
    return index + (times - osc[index]) / (osc[index + 1] - osc[index])


def cycle_frequencies(record):
    """Mean output frequency over each reference cycle."""
    ref = record["ref"]
    cycles = np.diff(oscillator_phase(record["osc"], ref))
    return cycles / np.diff(ref)


def ratio_errors(record):
    """Divider cycles that did not hold ratio tank cycles."""
    fb = record["fb"]
    counts = np.diff(np.searchsorted(record["osc"], fb))
    return int(np.sum(counts != record["ratio"])), len(counts)


def transistor_response(record):
    """Frequency of each reference cycle against the step, 0 before and 1
    once the loop has followed it."""
    before = record["ratio"] / record["period_before_s"]
    after = record["ratio"] / record["period_after_s"]
    return (cycle_frequencies(record) - before) / (after - before)


# ------------------------------------------------------------------------------
# model response
# ------------------------------------------------------------------------------
def model_response(model, record, gain=1.0, start_phase=0.0):
    """The model's answer to the record's step, from the record's start: the
    filter at the voltage that gives the start frequency and the phase
    start_phase (tank cycles ahead of the loop's balance)."""
    cycles = len(record["ref"]) - 1
    step = record["step_edge"]
    ratio = record["ratio"]
    relative = record["period_before_s"] / record["period_after_s"] - 1.0
    step_ratio = ratio * relative
    nominal = ratio / record["period_before_s"]
    offset = (record["start_frequency_hz"] - nominal) / model.kvco
    ratios = np.full(cycles, float(ratio))
    ratios[step:] += step_ratio
    scaled = model.scaled(icp=gain * model.icp, n=float(ratio))
    phase = spectrum.output_phase(scaled, ratios, reference=1.0 / record["period_before_s"],
                                  nominal=ratio, initial=(offset, offset, offset, start_phase))
    return np.diff(phase) / step_ratio


def fit_start_phase(model, record, measured, gain, cycles=None):
    """Start phase that fits the record best at a loop gain, by least squares
    over the first cycles (every cycle by default), since the response is
    linear in it."""
    base = model_response(model, record, gain, 0.0)
    unit = model_response(model, record, gain, 1.0) - base
    used = slice(0, cycles)
    phase = float(np.dot(unit[used], measured[used] - base[used]) / np.dot(unit[used], unit[used]))
    return phase, base + phase * unit


def compare(model, record):
    """Step error against the model at its own gain, and the loop gain that
    fits the record best.

    The loop's balance phase (pump bleed and switch charge) is not known
    ahead of the run, and 10 ps of start phase moves the response by about
    3 % of a 1000 ppm step for the whole window. For the step error the start
    phase is therefore taken from the cycles before the step and the first
    two after it, where the step has not yet moved the output. The gain fit
    takes start phase and gain together from every cycle.
    """
    errors, counted = ratio_errors(record)
    if errors:
        raise ValueError(f"{errors} of {counted} divider cycles did not hold {record['ratio']} tank cycles")
    measured = transistor_response(record)
    step = record["step_edge"]
    if np.max(np.abs(measured[:step])) > START_LIMIT:
        raise ValueError(f"the loop was not in lock before the step: {np.max(np.abs(measured[:step])):.2f} "
                         f"of the step off nominal")
    window = measured[step:]
    tail = window[len(window) * 2 // 3:]
    if np.mean(tail) < 0.25:
        raise ValueError(f"the record does not follow the step (mean {np.mean(tail):.2f} of it at the end)")

    phase, predicted = fit_start_phase(model, record, measured, 1.0, step + START_CYCLES)
    difference = measured[step:] - predicted[step:]
    largest = int(np.argmax(np.abs(difference)))

    def residual(log_gain):
        _, fitted = fit_start_phase(model, record, measured, math.exp(log_gain))
        return float(np.sum((measured - fitted) ** 2))

    low, high = math.log(GAIN_LOW), math.log(GAIN_HIGH)
    golden = (math.sqrt(5) - 1) / 2
    a, b = high - golden * (high - low), low + golden * (high - low)
    value_a, value_b = residual(a), residual(b)
    while high - low > 1e-5:
        if value_a < value_b:
            high, b, value_b = b, a, value_a
            a = high - golden * (high - low)
            value_a = residual(a)
        else:
            low, a, value_a = a, b, value_b
            b = low + golden * (high - low)
            value_b = residual(b)
    gain = math.exp(0.5 * (low + high))
    if gain < GAIN_LOW * 1.01 or gain > GAIN_HIGH / 1.01:
        raise ValueError(f"loop gain fit ran to its bound ({gain:.3f})")
    gain_phase, _ = fit_start_phase(model, record, measured, gain)

    frequency = record["ratio"] / record["period_before_s"]
    if abs(phase / frequency) > START_PHASE_LIMIT_S:
        raise ValueError(f"fitted start phase {phase / frequency * 1e12:.0f} ps: the run did not start in lock")
    times = record["ref"][step:-1] - record["ref"][step]
    return dict(step_error_pct=100.0 * float(abs(difference[largest])),
                worst_cycle_us=float(times[largest] * 1e6),
                loop_gain_ratio=gain,
                start_phase_ps=phase / frequency * 1e12,
                fit_start_phase_ps=gain_phase / frequency * 1e12,
                start_error_ppm=(record["start_frequency_hz"] / frequency - 1) * 1e6,
                pre_step_max_pct=100.0 * float(np.max(np.abs(measured[:step]))),
                window_us=float((record["ref"][-1] - record["ref"][step]) * 1e6),
                window_cycles=len(window),
                divider_cycles=counted,
                measured=measured, predicted=predicted)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------
def show(name, value, digits):
    value = round(value, digits) + 0.0
    print(f"{name} = {value:.{digits}f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Model against transistors on a frequency step")
    commands = parser.add_subparsers(dest="command", required=True)
    trim = commands.add_parser("trim", help="pump code of a gain count")
    trim.add_argument("count", type=int)
    loop = commands.add_parser("loop", help="model loop of the block measurements")
    loop.add_argument("blocks")
    check = commands.add_parser("compare", help="record of a step run against the model")
    check.add_argument("blocks")
    check.add_argument("record")
    check.add_argument("--cycles", help="file for the per-cycle responses")
    options = parser.parse_args(arguments)

    if options.command == "trim":
        print(f"code = {loopmodel.trim_code(options.count)}")
        return 0
    case = block_loop(read_blocks(options.blocks))
    model = case["loop"]
    show("model_band", case["band"], 0)
    show("model_code", case["code"], 0)
    show("model_vtune_v", case["vtune"], 4)
    show("model_kvco_mhz_v", model.kvco / 1e6, 2)
    show("model_icp_ua", model.icp * 1e6, 2)
    show("model_up_ua", case["up"] * 1e6, 2)
    show("model_down_ua", case["down"] * 1e6, 2)
    show("model_r1_ohm", model.r1, 1)
    show("model_c1_pf", model.c1 * 1e12, 3)
    show("model_c2_pf", model.c2 * 1e12, 3)
    show("model_r3_ohm", model.r3, 1)
    show("model_c3_pf", model.c3 * 1e12, 4)
    show("filter_fit_error_pct", 100 * case["filter_error"], 3)
    show("model_bw_mhz", loopmodel.bandwidth_hz(model) / 1e6, 3)
    show("model_pm_deg", loopmodel.phase_margin_deg(model), 2)
    if options.command == "loop":
        return 0
    result = compare(model, read_record(options.record))
    show("step_error_pct", result["step_error_pct"], 2)
    show("worst_cycle_us", result["worst_cycle_us"], 3)
    show("loop_gain_pct", 100 * result["loop_gain_ratio"], 2)
    show("fitted_bw_mhz", loopmodel.bandwidth_hz(model.scaled(icp=result["loop_gain_ratio"] * model.icp)) / 1e6, 3)
    show("start_phase_ps", result["start_phase_ps"], 1)
    show("fit_start_phase_ps", result["fit_start_phase_ps"], 1)
    show("start_error_ppm", result["start_error_ppm"], 1)
    show("pre_step_max_pct", result["pre_step_max_pct"], 2)
    show("window_us", result["window_us"], 4)
    show("window_cycles", result["window_cycles"], 0)
    show("divider_cycles", result["divider_cycles"], 0)
    if options.cycles:
        with open(options.cycles, "w") as handle:
            handle.write("# cycle  transistor  model\n")
            for index, (measured, predicted) in enumerate(zip(result["measured"], result["predicted"])):
                handle.write(f"{index:4d}  {measured:9.5f}  {predicted:9.5f}\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, np.linalg.LinAlgError, loopmodel.TrimFailed) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ==============================================================================
# noise.py                       phase noise and jitter estimate of the loop
# ==============================================================================

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop as loopmodel  # noqa: E402


BOLTZMANN = 1.380649e-23
LOW_HZ = 10e3
HIGH_HZ = 50e6
GRID_POINTS = 600
HARMONICS = 3
SOURCES = ("oscillator", "tail", "pump", "filter", "bias", "detector", "divider", "reference")


class NoiseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------
def read_columns(path):
    """Whitespace table with a header line of names, as ngspice wrdata writes
    it with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise NoiseError(f"{path}: no data under the header")
    names = lines[0]
    if len(set(names)) != len(names) and names.count("frequency") != 2:
        raise NoiseError(f"{path}: repeated column names")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise NoiseError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    data = np.array(rows)
    for index, name in enumerate(names):
        if not name.startswith(("onoise", "inoise")) and not np.all(np.isfinite(data[:, index])):
            raise NoiseError(f"{path}: a value of {name} is not finite")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, data[:, index])
    return columns


def read_settings(path):
    """'name value...' lines; # starts a comment."""
    settings = {}
    try:
        handle = open(path)
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) < 2 or fields[0] in settings:
                raise NoiseError(f"{path}:{number}: unparsed or repeated line {line.strip()!r}")
            settings[fields[0]] = fields[1:]
    return settings


def setting(settings, name, kind=float, count=1, where="settings"):
    if name not in settings:
        raise NoiseError(f"{where}: missing {name}")
    values = settings[name]
    if len(values) != count:
        raise NoiseError(f"{where}: {name} needs {count} value(s), has {len(values)}")
    try:
        converted = [kind(value) for value in values]
    except ValueError:
        raise NoiseError(f"{where}: {name} is not a {kind.__name__}: {' '.join(values)}") from None
    if kind is float and not all(math.isfinite(value) for value in converted):
        raise NoiseError(f"{where}: {name} is not finite")
    return converted[0] if count == 1 else converted


# ------------------------------------------------------------------------------
# impulse sensitivity from tank kicks
# ------------------------------------------------------------------------------
def zero_crossings(times, values):
    """Rising and falling zero crossings, linearly interpolated."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or len(times) < 3:
        raise NoiseError("crossings need matching time and value records")
    if np.any(np.diff(times) <= 0):
        raise NoiseError("time record does not increase")
    result = []
    for rising in (True, False):
        if rising:
            index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
        else:
            index = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
        fraction = values[index] / (values[index] - values[index + 1])
        result.append(times[index] + fraction * (times[index + 1] - times[index]))
    return result[0], result[1]


def isf_fit(times, difference, kicks, kick_width, charge, harmonics=HARMONICS, guard=20e-12):
    """Phase sensitivity of the tank to charge into lp, in rad/C, against the
    phase of the cycle (0 at the rising zero crossing of lp - ln).

    Every crossing is modelled as a free-running timeline (offset, period and
    a cubic drift) plus the delay of each kick that has ended before it. The
    crossings within guard of a kick are left out. Least squares gives the
    delay of every kick, and a Fourier series of the given harmonics is fitted
    to the sensitivities."""
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 2 * harmonics + 2:
        raise NoiseError(f"{len(kicks)} kicks cannot fit {harmonics} harmonics")
    if charge == 0 or kick_width <= 0:
        raise NoiseError("kick charge and width must be set")
    rising, falling = zero_crossings(times, difference)
    if len(rising) < 4:
        raise NoiseError("fewer than four rising crossings")
    period_guess = float(np.median(np.diff(rising)))
    ends = kicks + kick_width

    crossings = []
    for edge_times, half in ((rising, 0.0), (falling, 0.5)):
        for time in edge_times:
            if time < kicks[0] - 3 * period_guess or time > ends[-1] + 3 * period_guess:
                continue
            near = (time > kicks - guard) & (time < ends + guard)
            if np.any(near):
                continue
            crossings.append((time, half))
    if len(crossings) < len(kicks) + 8:
        raise NoiseError("too few clean crossings around the kicks")
    crossings.sort()
    first = min(time for time, half in crossings if half == 0.0)

    # cycle count of each crossing against the first rising one
    counts = []
    for time, half in crossings:
        counts.append(round((time - first) / period_guess - half) + half)
    counts = np.array(counts)
    observed = np.array([time for time, _ in crossings])
    is_falling = np.array([half for _, half in crossings]) > 0
    scale = counts / max(counts.max(), 1.0)
    matrix = [np.ones_like(counts), is_falling.astype(float), counts * period_guess,
              scale ** 2, scale ** 3]
    for end in ends:
        matrix.append((observed > end).astype(float))
    matrix = np.column_stack(matrix)
    solution, *_ = np.linalg.lstsq(matrix, observed, rcond=None)
    residual = observed - matrix @ solution
    period = period_guess * solution[2]
    delays = solution[5:]

    # phase of each kick's centre from the last rising crossing before it
    phases = []
    for kick in kicks:
        earlier = rising[rising < kick]
        if len(earlier) == 0:
            raise NoiseError("a kick comes before the first rising crossing")
        phases.append(2 * math.pi * (((kick + 0.5 * kick_width - earlier[-1]) / period) % 1.0))
    phases = np.array(phases)
    sensitivity = -2 * math.pi * delays / period / charge
    coefficients = fourier_fit(phases, sensitivity, harmonics)
    scatter = sensitivity - fourier_value(coefficients, phases)
    return dict(frequency=1.0 / period, phases=phases, sensitivity=sensitivity,
                coefficients=coefficients, residual_s=float(np.std(residual)),
                scatter=float(np.std(scatter)), delays=delays)


SCATTER_LIMIT = 0.2


def check_fit(fit):
    """A kick run whose sensitivities scatter about their Fourier fit by more
    than SCATTER_LIMIT of its rms (an unsettled start, kicks too close or too
    large) cannot weight the device noise."""
    rms = math.sqrt(np.mean(fourier_value(fit["coefficients"],
                                          np.linspace(0, 2 * math.pi, 360, endpoint=False)) ** 2))
    if not rms > 0 or fit["scatter"] > SCATTER_LIMIT * rms:
        raise NoiseError(f"sensitivity scatter {fit['scatter']:.3g} against an rms of {rms:.3g} rad/C")
    return rms


def fourier_fit(phases, values, harmonics):
    """c0, then a_n and b_n of cos and sin for n = 1 .. harmonics."""
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return solution


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * order - 1] * np.cos(order * phases) \
            + coefficients[2 * order] * np.sin(order * phases)
    return value


def bias_points(times, positive, negative, after, count):
    """lp and ln at count equally spaced phases of the first whole cycle that
    starts after the given time."""
    times = np.asarray(times, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    rising, _ = zero_crossings(times, positive - negative)
    later = rising[rising > after]
    if len(later) < 2:
        raise NoiseError("no whole cycle after the last kick")
    start, stop = later[0], later[1]
    sample = start + (stop - start) * np.arange(count) / count
    return np.interp(sample, times, positive), np.interp(sample, times, negative)


# ------------------------------------------------------------------------------
# noise generators from ngspice .noise tables
# ------------------------------------------------------------------------------
# Channel generators that the kit's models left without a finite value
NOT_FINITE = set()


def generators(columns):
    """Leaf noise generators of an onoise table: name to density (V/rtHz),
    with each device's or element's total left out.

    The kit's nfet_01v8 fully on at zero drain voltage (the oscillator's bank
    switches) gives a negative channel thermal noise at the fast corner,
    which ngspice prints as nan. Such a channel generator counts as silent
    and its name is kept in NOT_FINITE for the report; any other non-finite
    generator is an error."""
    names = [name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"]
    parents = set()
    for name in names:
        for position, character in enumerate(name):
            if character in "._" and position > len("onoise"):
                parents.add(name[:position])
    result = {}
    for name in names:
        if name in parents:
            continue
        density = columns[name]
        if not np.all(np.isfinite(density)):
            if not name.endswith(".id"):
                raise NoiseError(f"noise generator {name} is not finite")
            NOT_FINITE.add(name)
            density = np.where(np.isfinite(density), density, 0.0)
        result[name] = density
    return result


def is_flicker(name):
    return name.endswith("1overf")


def instance_of(name):
    """Top-level instance of a generator (onoise.m.xvco.xmn1... is xvco)."""
    rest = name[len("onoise"):].lstrip("._")
    parts = rest.split(".")
    if len(parts) == 1 and parts[0]:
        return parts[0].split("_")[0]
    if len(parts) < 2 or not parts[1]:
        raise NoiseError(f"generator without an instance: {name}")
    return parts[1]


def source_of(name, instances):
    """Source that a generator is charged to; instances maps top-level
    instance names (a trailing * matches any suffix) to a source, or to
    'bench' for a bench element that is no part of the design."""
    instance = instance_of(name)
    for pattern, source in instances.items():
        if pattern == instance or (pattern.endswith("*") and instance.startswith(pattern[:-1])):
            return source
    raise NoiseError(f"noise generator {name} belongs to no known instance")


def in_devices(name, devices):
    """Whether a generator belongs to one of devices, each a top-level
    instance (xbias) or an element inside one (xvco.xrf1), where a trailing
    * matches any suffix. The thermal companion that the bench gives an
    xhigh_po body (rnz_xrf1_thermal) belongs to its resistor."""
    rest = name[len("onoise"):].lstrip("._")
    parts = [part.lower() for part in rest.split(".")]
    if len(parts) < 2:
        return False
    for device in devices:
        wanted = device.lower().split(".")
        found = parts[1:1 + len(wanted)]
        if len(found) != len(wanted):
            continue
        if len(parts) == 1 + len(wanted):
            for suffix in ("_thermal", "_1overf"):
                if found[-1].endswith(suffix):
                    found[-1] = found[-1][:-len(suffix)]
        if found[-1].startswith("rnz_"):
            found[-1] = found[-1][len("rnz_"):]
        if found[:-1] != wanted[:-1]:
            continue
        if found[-1] == wanted[-1] or (wanted[-1].endswith("*") and found[-1].startswith(wanted[-1][:-1])):
            return True
    return False


def at_frequency(frequency, density, target):
    """Density at target, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    if target < frequency[0] or target > frequency[-1]:
        raise NoiseError(f"{target:g} Hz outside the noise sweep")
    return float(np.exp(np.interp(math.log(target), np.log(frequency),
                                  np.log(np.maximum(density, 1e-300)))))


def power_law(frequency, density, grid):
    """Power spectral density (density squared) on grid, log-log interpolation."""
    frequency = np.asarray(frequency, dtype=float)
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"noise sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the grid")
    power = np.maximum(np.asarray(density, dtype=float) ** 2, 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(power)))


# ------------------------------------------------------------------------------
# oscillator: cyclostationary sources weighted by the sensitivity
# ------------------------------------------------------------------------------
def oscillator_noise(tables, coefficients, f0, grid, instances, tail_devices=()):
    """Open-loop output phase noise of the oscillator (one-sided, rad^2/Hz) on
    grid, by source. tables holds, for each bias point in phase order, the
    three tables (current into lp, into ln, and into both).

    White generators take their density at f0, where the coupling capacitors
    of the tank pass, and add by the mean square of their weighted current.
    Flicker generators add by the square of their weighted current's mean
    over the cycle, which is what reaches the tank's phase at low offsets.
    The ln sensitivity is the lp sensitivity half a cycle later.

    The flicker of the tail devices is left out here, because it reaches the
    phase through the tail gate, where tail_noise counts it with the
    measured frequency sensitivity."""
    count = len(tables)
    if count < 4:
        raise NoiseError("fewer than four bias points")
    phases = 2 * math.pi * np.arange(count) / count
    weight_p = fourier_value(coefficients, phases)
    weight_n = fourier_value(coefficients, phases + math.pi)

    parsed = []
    for point, (positive, negative, both) in enumerate(tables):
        sets = [generators(table) for table in (positive, negative, both)]
        if not (set(sets[0]) == set(sets[1]) == set(sets[2])) or not sets[0]:
            raise NoiseError(f"bias point {point}: the three tables hold different generators")
        frequency = positive["frequency"]
        parsed.append((frequency, sets))
    names = set(parsed[0][1][0])
    if any(set(sets[0]) != names for _, sets in parsed):
        raise NoiseError("bias points hold different generators")

    white_rate = {source: 0.0 for source in SOURCES}
    flicker = {source: np.zeros_like(grid) for source in SOURCES}
    for name in sorted(names):
        source = source_of(name, instances)
        if source == "bench":
            continue
        if is_flicker(name):
            if in_devices(name, tail_devices):
                continue
            into_p = np.array([power_law(f, sets[0][name], grid) for f, sets in parsed])
            into_n = np.array([power_law(f, sets[1][name], grid) for f, sets in parsed])
            into_both = np.array([power_law(f, sets[2][name], grid) for f, sets in parsed])
            cross = 0.5 * (into_both - into_p - into_n)
            if np.mean(into_p) >= np.mean(into_n):
                part_p = np.sqrt(into_p)
                part_n = np.clip(cross / np.maximum(part_p, 1e-300), -np.sqrt(into_n), np.sqrt(into_n))
            else:
                part_n = np.sqrt(into_n)
                part_p = np.clip(cross / np.maximum(part_n, 1e-300), -np.sqrt(into_p), np.sqrt(into_p))
            weighted = weight_p[:, None] * part_p + weight_n[:, None] * part_n
            flicker[source] += np.mean(weighted, axis=0) ** 2
        else:
            into_p = np.array([at_frequency(f, sets[0][name], f0) ** 2 for f, sets in parsed])
            into_n = np.array([at_frequency(f, sets[1][name], f0) ** 2 for f, sets in parsed])
            into_both = np.array([at_frequency(f, sets[2][name], f0) ** 2 for f, sets in parsed])
            cross = 0.5 * (into_both - into_p - into_n)
            weighted = weight_p ** 2 * into_p + weight_n ** 2 * into_n + 2 * weight_p * weight_n * cross
            white_rate[source] += float(np.mean(weighted))
    omega = 2 * math.pi * grid
    spectra = {source: (white_rate[source] + flicker[source]) / omega ** 2 for source in SOURCES}
    spectra["white_rate"] = sum(white_rate.values())
    spectra["flicker_rate"] = sum(flicker.values())
    return spectra


def tail_noise(table, gain, grid, devices):
    """Open-loop output phase noise (one-sided, rad^2/Hz) on grid from the
    baseband noise voltage at the oscillator's tail gate, which moves the
    frequency by gain (Hz/V): S_phi = (gain v_n)^2 / f^2.

    Only the generators of the tail devices count. The rest of the
    oscillator reaches the gate only through MT1's gate-drain capacitance,
    and the tank tables already hold it."""
    if not math.isfinite(gain) or gain == 0:
        raise NoiseError(f"tail gate sensitivity {gain} Hz/V")
    frequency = table["frequency"]
    power = np.zeros_like(grid)
    found = 0
    for name, density in generators(table).items():
        if in_devices(name, devices):
            power += power_law(frequency, density, grid)
            found += 1
    if found == 0:
        raise NoiseError("the tail gate record holds no generator of the tail devices")
    return gain ** 2 * power / grid ** 2, power


def flicker_corner(white_rate, flicker_rate, grid):
    """Highest offset at which the upconverted flicker reaches the white
    part, or None where it stays below over the whole grid."""
    above = np.nonzero(np.asarray(flicker_rate) >= white_rate)[0]
    if len(above) == 0 or white_rate <= 0:
        return None
    return float(grid[above[-1]])


# ------------------------------------------------------------------------------
# loop transfer of each source
# ------------------------------------------------------------------------------
def gated_power(power_on, power_off, share, flicker):
    """Power of a noise current that takes its on-state value for a share of
    each reference cycle and its off-state value for the rest. White noise
    adds by time, while noise far slower than the reference moves the mean
    current, so its amplitudes add by time."""
    if flicker:
        return (share * np.sqrt(power_on) + (1 - share) * np.sqrt(power_off)) ** 2
    return share * power_on + (1 - share) * power_off


def oscillator_transfer(loop, grid):
    """High-pass: the loop removes the oscillator's own noise in band."""
    return np.abs(1.0 / (1.0 + loop.open_loop(grid))) ** 2


def current_transfer(loop, grid):
    """Pump-current noise at vctrl to output phase, rad^2 per A^2."""
    return (2 * math.pi * loop.n / loop.icp) ** 2 * np.abs(loop.closed_loop(grid)) ** 2


def tune_transfer(loop, grid):
    """Open-loop noise voltage at vtune to output phase, rad^2 per V^2."""
    return (loop.kvco / grid) ** 2 * oscillator_transfer(loop, grid)


def timing_transfer(loop, grid, reference_hz):
    """Timing noise of a detector input edge (s^2/Hz) to output phase."""
    return (2 * math.pi * reference_hz * loop.n) ** 2 * np.abs(loop.closed_loop(grid)) ** 2


# ------------------------------------------------------------------------------
# edge noise of a driving gate
# ------------------------------------------------------------------------------
def edge_timing(white_power, flicker_power, current, capacitance, vdd, reference_hz):
    """Timing noise (s^2/Hz, one-sided) of edges sampled at reference_hz from
    a gate whose output, of capacitance C, is charged by current I with
    short-circuit noise current of white power S_w and flicker power S_f.

    The delay to vdd/2 is t_d = C vdd / (2 I). White noise integrated over
    t_d gives a delay variance S_w t_d / (2 I^2) per edge, spread over half
    the edge rate; flicker moves the delay slowly by t_d dI / I."""
    if current <= 0 or capacitance <= 0:
        raise NoiseError("edge current and capacitance must be positive")
    delay = capacitance * vdd / (2 * current)
    white = white_power * delay / (current ** 2 * reference_hz)
    return (delay / current) ** 2 * np.asarray(flicker_power) + white


# ------------------------------------------------------------------------------
# integration
# ------------------------------------------------------------------------------
def frequency_grid(low=LOW_HZ, high=HIGH_HZ, points=GRID_POINTS):
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(grid, power):
    """Integral of a one-sided power spectrum over grid, each interval taken
    as a power law between its ends."""
    grid = np.asarray(grid, dtype=float)
    power = np.asarray(power, dtype=float)
    if grid.shape != power.shape or len(grid) < 2 or np.any(np.diff(grid) <= 0):
        raise NoiseError("integration needs a rising grid and one value a point")
    if np.any(power < 0) or not np.all(np.isfinite(power)):
        raise NoiseError("power spectrum has a negative or non-finite value")
    total = 0.0
    for index in range(len(grid) - 1):
        f1, f2 = grid[index], grid[index + 1]
        p1, p2 = power[index], power[index + 1]
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_s(grid, phase_power, carrier_hz):
    """rms jitter from a one-sided phase spectrum S_phi (rad^2/Hz)."""
    return math.sqrt(integrate(grid, phase_power)) / (2 * math.pi * carrier_hz)


def ssb_dbc(phase_power):
    """Single-sideband phase noise L(f) in dBc/Hz, S_phi / 2."""
    return 10 * np.log10(np.maximum(np.asarray(phase_power) / 2, 1e-300))


# ------------------------------------------------------------------------------
# estimate of one corner
# ------------------------------------------------------------------------------
INSTANCES = {
    "xvco": "oscillator", "xcoil": "oscillator", "xbb*": "oscillator", "xben": "oscillator",
    "xbias": "bias", "xcp": "pump", "xlf": "filter",
    "xdcp": "bench", "xdvco": "bench", "xdmmd": "bench", "xdob": "bench", "xbi*": "pump",
    "xbf*": "filter", "xbwl": "filter", "xbwh": "filter", "xup*": "bench", "xdn*": "bench",
    "rtune": "bench", "ctune": "bench",
}


def estimate(folder):
    """Figures of one corner from the records a noise bench left in folder."""
    where = os.path.join(folder, "noise_settings.txt")
    settings = read_settings(where)
    get = lambda name, kind=float, count=1: setting(settings, name, kind, count, where)
    reference_hz = get("reference_hz")
    vdd = get("vdd")

    # oscillator sensitivity
    tank = read_columns(os.path.join(folder, get("tank_record", str)))
    for name in ("time", "v(lp)", "v(ln)"):
        if name not in tank:
            raise NoiseError(f"tank record lacks {name}")
    kicks = np.array(get("kick_times", float, int(get("kick_count", int))))
    fit = isf_fit(tank["time"], tank["v(lp)"] - tank["v(ln)"], kicks,
                  get("kick_width"), get("kick_charge"))
    check_fit(fit)
    f0 = fit["frequency"]

    # loop at the corner
    resistor1, capacitor1, capacitor2, resistor3, capacitor3 = get("filter", float, 5)
    loop = loopmodel.Loop(icp=get("icp"), r1=resistor1, c1=capacitor1, c2=capacitor2,
                          r3=resistor3, c3=capacitor3, kvco=get("kvco"), n=get("ratio"))
    grid = frequency_grid()

    # oscillator device noise at the bias points
    points = get("bias_points", int)
    tables = []
    for point in range(points):
        tables.append([read_columns(os.path.join(folder, f"tank_{point}_{side}.txt"))
                       for side in ("p", "n", "s")])
    tail_devices = get("tail_devices", str, int(get("tail_device_count", int)))
    open_loop = oscillator_noise(tables, fit["coefficients"], f0, grid, INSTANCES, tail_devices)

    # tail gate, baseband noise through the measured sensitivity
    tail_gain = get("tail_gain")
    tail_figures = (get("tail_gate_step"), get("tail_drift"), get("tank_common"))
    tail_table = read_columns(os.path.join(folder, get("tail_record", str)))
    open_loop["tail"], tail_power = tail_noise(tail_table, tail_gain, grid, tail_devices)
    spectra = {source: open_loop[source] * oscillator_transfer(loop, grid) for source in SOURCES}

    # pump, weighted by the share of the cycle with both switches on
    share = get("pump_on_share")
    if not 0 < share < 1:
        raise NoiseError(f"pump on-time share {share} outside 0 to 1")
    pump_on = generators(read_columns(os.path.join(folder, "pump_on.txt")))
    pump_off = generators(read_columns(os.path.join(folder, "pump_off.txt")))
    frequency = read_columns(os.path.join(folder, "pump_on.txt"))["frequency"]
    transfer = current_transfer(loop, grid)
    if set(pump_on) != set(pump_off):
        raise NoiseError("pump tables with both switches on and off hold different generators")
    for name in pump_on:
        source = source_of(name, INSTANCES)
        if source != "bench":
            power = gated_power(power_law(frequency, pump_on[name], grid),
                                power_law(frequency, pump_off[name], grid), share, is_flicker(name))
            spectra[source] += power * transfer

    # filter, open-loop noise at vtune
    filter_table = read_columns(os.path.join(folder, "filter.txt"))
    transfer = tune_transfer(loop, grid)
    for name, density in generators(filter_table).items():
        source = source_of(name, INSTANCES)
        if source != "bench":
            spectra[source] += power_law(filter_table["frequency"], density, grid) * transfer

    # edges at the detector's inputs and outputs
    transfer = timing_transfer(loop, grid, reference_hz)
    stages = get("edge_stages", str, int(get("edge_count", int)))
    edges = {}
    for stage in stages:
        source, name = stage.split(":")
        if source not in SOURCES:
            raise NoiseError(f"edge stage {stage} names no known source")
        current, capacitance = get(f"edge_{name}", float, 2)
        table = read_columns(os.path.join(folder, f"edge_{name}.txt"))
        white = np.zeros_like(grid)
        flicker = np.zeros_like(grid)
        for generator, density in generators(table).items():
            power = power_law(table["frequency"], density, grid)
            if is_flicker(generator):
                flicker += power
            else:
                white += at_frequency(table["frequency"], density, 1e9) ** 2
        timing = edge_timing(white, flicker, current, capacitance, vdd, reference_hz)
        edges[name] = math.sqrt(integrate(grid, timing))
        spectra[source] += timing * transfer

    total = sum(spectra.values())
    return dict(fit=fit, loop=loop, grid=grid, spectra=spectra, total=total, f0=f0,
                edges=edges, open_loop=open_loop, tail_gain=tail_gain, tail_power=tail_power,
                tail_figures=tail_figures)


def report(result):
    f0 = result["f0"]
    grid = result["grid"]
    print(f"jitter_ps = {jitter_s(grid, result['total'], f0) * 1e12:.4f}")
    for source in SOURCES:
        print(f"jitter_{source}_ps = {jitter_s(grid, result['spectra'][source], f0) * 1e12:.4f}")
    fit = result["fit"]
    loop = result["loop"]
    print(f"oscillator_ghz = {f0 / 1e9:.5f}")
    print(f"isf_rms_rad_per_pc = {check_fit(fit) * 1e-12:.5f}")
    print(f"isf_dc_rad_per_pc = {fit['coefficients'][0] * 1e-12:.5f}")
    print(f"isf_scatter_rad_per_pc = {fit['scatter'] * 1e-12:.5f}")
    print(f"isf_kicks = {len(fit['phases'])}")
    print(f"bandwidth_mhz = {loopmodel.bandwidth_hz(loop) / 1e6:.4f}")
    print(f"tail_gain_mhz_per_v = {result['tail_gain'] / 1e6:.3f}")
    step, drift, common = result["tail_figures"]
    print(f"tail_gate_step_mv = {step * 1e3:.3f}")
    print(f"tail_gain_drift_pct = {drift * 100:.2f}")
    print(f"tank_common_v = {common:.4f}")
    for offset in (1e4, 1e6):
        index = int(np.argmin(np.abs(grid - offset)))
        print(f"tail_gate_{int(offset / 1e3)}k_nv = {math.sqrt(result['tail_power'][index]) * 1e9:.3f}")
    for offset in (1e5, 1e6, 1e7):
        index = int(np.argmin(np.abs(grid - offset)))
        print(f"pn_{int(offset / 1e3)}k_dbc = {ssb_dbc(result['total'][index]):.2f}")
    for name, value in sorted(result["edges"].items()):
        print(f"edge_{name}_fs = {value * 1e15:.3f}")

    print(f"noise_generators_not_finite = {len(NOT_FINITE)}")
    for name in sorted(NOT_FINITE):
        print(f"noise.py: {name} is not finite and counts as silent", file=sys.stderr)

    # oscillator alone, open loop
    open_loop = result["open_loop"]
    alone = sum(open_loop[source] for source in SOURCES)
    index = int(np.argmin(np.abs(grid - 1e6)))
    print(f"oscillator_open_1m_dbc = {ssb_dbc(alone[index]):.2f}")
    corner = flicker_corner(open_loop["white_rate"], open_loop["flicker_rate"], grid)
    if corner is None:
        print("noise.py: the oscillator's upconverted flicker stays below its white noise "
              "from 10 kHz to 50 MHz, so no corner is printed", file=sys.stderr)
    else:
        print(f"oscillator_flicker_corner_khz = {corner / 1e3:.1f}")


def write_spectra(result, path):
    grid = result["grid"]
    with open(path, "w") as handle:
        handle.write("# frequency_hz total " + " ".join(SOURCES) + "  (L(f) in dBc/Hz)\n")
        columns = [result["total"]] + [result["spectra"][source] for source in SOURCES]
        for index, frequency in enumerate(grid):
            values = " ".join(f"{ssb_dbc(column[index]):.3f}" for column in columns)
            handle.write(f"{frequency:.6e} {values}\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Phase noise and jitter estimate of one corner")
    commands = parser.add_subparsers(dest="command", required=True)
    points = commands.add_parser("points", help="bias points of the tank from the kick run")
    points.add_argument("tank")
    points.add_argument("after", type=float)
    points.add_argument("count", type=int)
    run = commands.add_parser("estimate", help="figures from a bench's records")
    run.add_argument("folder")
    run.add_argument("--spectra", help="write L(f) by source to this file")
    options = parser.parse_args(arguments)
    try:
        if options.command == "points":
            tank = read_columns(options.tank)
            positive, negative = bias_points(tank["time"], tank["v(lp)"], tank["v(ln)"],
                                             options.after, options.count)
            for index, (value_p, value_n) in enumerate(zip(positive, negative)):
                print(f"POINT {index} {value_p:.6f} {value_n:.6f}")
        else:
            result = estimate(options.folder)
            report(result)
            if options.spectra:
                write_spectra(result, options.spectra)
    except (NoiseError, KeyError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

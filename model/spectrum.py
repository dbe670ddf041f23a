# ==============================================================================
# spectrum.py                    spread output from a divide sequence
# ==============================================================================

import math
import re

import numpy as np


REFERENCE_HZ = 100e6
NOMINAL_RATIO = 30
PROFILE_CYCLES = 3200
AVERAGE_CYCLES = 100
RBW_HZ = 100e3


# ------------------------------------------------------------------------------
# divide sequence
# ------------------------------------------------------------------------------
def read_sequence(path):
    """One integer ratio a line, as make dump writes it."""
    ratios = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            if not re.fullmatch(r"[0-9]+", text):
                raise ValueError(f"{path}:{number}: not a ratio: {text!r}")
            ratios.append(int(text))
    if not ratios:
        raise ValueError(f"{path}: no ratios")
    return np.array(ratios, dtype=np.int64)


def division_range(*sequences):
    low = min(int(np.min(sequence)) for sequence in sequences)
    high = max(int(np.max(sequence)) for sequence in sequences)
    return low, high


# ------------------------------------------------------------------------------
# closed loop in the time domain
# ------------------------------------------------------------------------------
def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 25):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def output_phase(loop, ratios, reference=REFERENCE_HZ, nominal=NOMINAL_RATIO, initial=None):
    """Oscillator phase in cycles, against nominal times reference, at each
    reference edge.

    The sequence starts in lock at the nominal ratio, or from initial: C1,
    vctrl and vtune against their lock point (V), and the phase (cycles). Each reference cycle
    the detector sees the divider edge (cumulative ratio against oscillator
    phase, over the oscillator frequency) and the pump delivers that time
    times Icp as one charge into C2. The filter and the phase then run one
    reference period in closed form.
    """
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or len(ratios) < 2 or not np.all(np.isfinite(ratios)):
        raise ValueError("ratio sequence must be a finite one-dimensional array")
    period = 1.0 / reference
    carrier = nominal * reference

    # states: C1 top, vctrl, vtune, phase
    c1, c2, c3, r1 = loop.c1, loop.c2, loop.c3, loop.r1
    if loop.c2 <= 0:
        raise ValueError("time-domain loop needs C2")
    a = np.zeros((4, 4))
    a[0, 0], a[0, 1] = -1.0 / (r1 * c1), 1.0 / (r1 * c1)
    a[1, 0], a[1, 1] = 1.0 / (r1 * c2), -1.0 / (r1 * c2)
    if loop.c3 > 0:
        r3 = loop.r3
        a[1, 1] -= 1.0 / (r3 * c2)
        a[1, 2] = 1.0 / (r3 * c2)
        a[2, 1], a[2, 2] = 1.0 / (r3 * c3), -1.0 / (r3 * c3)
        a[3, 2] = loop.kvco
    else:
        a[3, 1] = loop.kvco
    transition = expm(a * period)
    kick = transition @ np.array([0.0, 1.0 / c2, 0.0, 0.0])
    charge_per_cycle = loop.icp / carrier

    deviation = ratios - nominal
    divider = np.concatenate(([0.0], np.cumsum(deviation)))
    phase = np.zeros(len(ratios) + 1)
    t = transition.tolist()
    g = (kick * charge_per_cycle).tolist()
    x0 = x1 = x2 = x3 = 0.0
    if initial is not None:
        x0, x1, x2, x3 = (float(value) for value in initial)
        phase[0] = x3
    for k in range(len(ratios)):
        error = divider[k] - x3
        y0, y1, y2, y3 = x0, x1, x2, x3
        x0 = t[0][0] * y0 + t[0][1] * y1 + t[0][2] * y2 + t[0][3] * y3 + g[0] * error
        x1 = t[1][0] * y0 + t[1][1] * y1 + t[1][2] * y2 + t[1][3] * y3 + g[1] * error
        x2 = t[2][0] * y0 + t[2][1] * y1 + t[2][2] * y2 + t[2][3] * y3 + g[2] * error
        x3 = t[3][0] * y0 + t[3][1] * y1 + t[3][2] * y2 + t[3][3] * y3 + g[3] * error
        phase[k + 1] = x3
    return phase


def step_response(loop, cycles, nominal=NOMINAL_RATIO):
    """Output frequency in each reference cycle after a step of the ratio,
    as a share of the step."""
    step = 0.01
    ratios = np.full(cycles, nominal + step)
    return np.diff(output_phase(loop, ratios, nominal=nominal)) / step


def filtered_ppm(phase, cycles=AVERAGE_CYCLES, nominal=NOMINAL_RATIO):
    """Output frequency averaged over cycles reference periods, sliding by one
    period, in ppm of nominal."""
    phase = np.asarray(phase, dtype=float)
    if len(phase) <= cycles:
        raise ValueError(f"phase record shorter than the {cycles}-cycle average")
    return (phase[cycles:] - phase[:-cycles]) / (cycles * nominal) * 1e6


def ceiling_and_depth(phase, cycles=AVERAGE_CYCLES, nominal=NOMINAL_RATIO):
    """Margin below nominal at the highest filtered frequency, and depth below
    nominal at the lowest, both in ppm."""
    ppm = filtered_ppm(phase, cycles, nominal)
    return -float(np.max(ppm)), -float(np.min(ppm))


# ------------------------------------------------------------------------------
# profile periods
# ------------------------------------------------------------------------------
def profile_window(ratios, period=PROFILE_CYCLES, cycles=AVERAGE_CYCLES):
    """First cycle and count of the whole profile periods that lie between the
    first and the last bottom cusp of the spread run.

    Bottoms are the minima of the 1 us mean of the ratio, taken one period
    apart from the first. A later bottom must come within a tenth of the
    first one's depth, so the stop ramp and the unspread ends are left out.
    """
    ratios = np.asarray(ratios, dtype=float)
    if len(ratios) < 2 * period:
        raise ValueError("sequence shorter than two profile periods")
    mean = np.convolve(ratios, np.ones(cycles) / cycles, mode="valid")
    deficit = NOMINAL_RATIO - mean
    depth = float(np.max(deficit))
    if depth <= 0:
        raise ValueError("sequence has no spread")
    first = int(np.argmax(deficit > 0.5 * depth))
    search = deficit[first:first + period]
    bottom = first + int(np.argmax(search))
    count = 0
    while bottom + (count + 1) * period < len(deficit):
        centre = bottom + (count + 1) * period
        near = deficit[max(0, centre - cycles):centre + cycles]
        if np.max(near) < 0.9 * deficit[bottom]:
            break
        count += 1
    return bottom + cycles // 2, count


# ------------------------------------------------------------------------------
# resolution-bandwidth analyser
# ------------------------------------------------------------------------------
def gaussian_response(offset_hz, rbw=RBW_HZ):
    """Amplitude response of a Gaussian filter that is 3 dB down at +-rbw/2."""
    return np.exp(-2.0 * math.log(2.0) * (np.asarray(offset_hz) / rbw) ** 2)


def enbw_hz(rbw=RBW_HZ):
    return rbw * math.sqrt(math.pi / (4.0 * math.log(2.0)))


DECIMATION = 32
GUARD_CYCLES = 4096


def analyse(phase, start, length, offsets_hz, reference=REFERENCE_HZ, rbw=RBW_HZ):
    """Power average and peak hold of the Gaussian filter's output over
    cycles start to start + length, at each analyser offset from the carrier.

    The carrier exp(j 2 pi phase) is filtered in the frequency domain over the
    whole record with zero padding, so the filter's tails see the real signal
    on either side of the window. The output is kept at every 32nd cycle,
    which holds its bandwidth many times over. Both readings are relative to
    the unspread carrier, whose filtered power is 1.
    """
    phase = np.asarray(phase, dtype=float)
    if start % DECIMATION or length % DECIMATION:
        raise ValueError(f"window must start and end on multiples of {DECIMATION} cycles")
    if start < 0 or length <= 0 or start + length > len(phase):
        raise ValueError("window outside the phase record")
    size = 1 << int(math.ceil(math.log2(len(phase) + GUARD_CYCLES)))
    spectrum = np.fft.fft(np.exp(2j * np.pi * phase), size)
    bin_hz = reference / size
    kept = size // DECIMATION
    relative = np.fft.fftfreq(kept, d=1.0 / kept).astype(int)
    response = gaussian_response(relative * bin_hz, rbw)
    first = start // DECIMATION
    last = (start + length) // DECIMATION
    averages = np.empty(len(offsets_hz))
    peaks = np.empty(len(offsets_hz))
    for index, offset in enumerate(offsets_hz):
        centre = int(round(offset / bin_hz))
        output = np.fft.ifft(spectrum[(centre + relative) % size] * response) * kept / size
        power = np.abs(output[first:last]) ** 2
        averages[index] = np.mean(power)
        peaks[index] = np.max(power)
    return averages, peaks


def reduction_db(phase, start, length, step_hz=5e3, low_hz=-16e6, high_hz=2e6):
    """Peak reduction of the fundamental against the unspread carrier: the
    highest power average over the analyser sweep, and the peak-hold reading
    beside it, both in dB below the carrier."""
    offsets = np.arange(low_hz, high_hz + step_hz / 2, step_hz)
    averages, peaks = analyse(phase, start, length, offsets)
    return -10.0 * math.log10(np.max(averages)), -10.0 * math.log10(np.max(peaks))

# ==============================================================================
# loop.py                        charge-pump loop gain, bandwidth and trim
# ==============================================================================

import math

import numpy as np


# ------------------------------------------------------------------------------
# loop parameters
# ------------------------------------------------------------------------------
class Loop:
    """Charge-pump PLL with the third-order passive filter of lilac_lf.

    Icp in A, resistors in Ohm, capacitors in F, kvco in Hz/V. A filter
    without its second pole has r3 = 0 and c3 = 0, and c2 = 0 leaves the
    plain second-order loop.
    """

    def __init__(self, icp, r1, c1, c2, r3, c3, kvco, n):
        values = dict(icp=icp, r1=r1, c1=c1, c2=c2, r3=r3, c3=c3, kvco=kvco, n=n)
        for name, value in values.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"loop parameter {name} is not a finite number: {value!r}")
        for name in ("icp", "r1", "c1", "kvco", "n"):
            if values[name] <= 0:
                raise ValueError(f"loop parameter {name} must be positive: {values[name]!r}")
        for name in ("c2", "r3", "c3"):
            if values[name] < 0:
                raise ValueError(f"loop parameter {name} must not be negative: {values[name]!r}")
        if (r3 == 0) != (c3 == 0):
            raise ValueError("r3 and c3 must both be set or both be zero")
        self.icp, self.r1, self.c1, self.c2 = float(icp), float(r1), float(c1), float(c2)
        self.r3, self.c3, self.kvco, self.n = float(r3), float(c3), float(kvco), float(n)

    def scaled(self, **changes):
        values = dict(icp=self.icp, r1=self.r1, c1=self.c1, c2=self.c2, r3=self.r3,
                      c3=self.c3, kvco=self.kvco, n=self.n)
        values.update(changes)
        return Loop(**values)

    # --------------------------------------------------------------------------
    # transfer functions
    # --------------------------------------------------------------------------
    def impedance(self, s):
        """Pump current to vtune, in Ohm."""
        s = np.asarray(s, dtype=complex)
        admittance = s * self.c2 + 1.0 / (self.r1 + 1.0 / (s * self.c1))
        if self.c3 > 0:
            admittance = admittance + 1.0 / (self.r3 + 1.0 / (s * self.c3))
            return 1.0 / admittance / (1.0 + s * self.r3 * self.c3)
        return 1.0 / admittance

    def open_loop(self, frequency):
        """Loop gain at frequency in Hz. The detector's 1/(2 pi) and the
        oscillator's 2 pi cancel, so kvco enters in Hz/V."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.icp * self.kvco * self.impedance(s) / (self.n * s)

    def closed_loop(self, frequency):
        """Output phase over reference phase, divided by N."""
        gain = self.open_loop(frequency)
        return gain / (1.0 + gain)


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
LOW_HZ = 1e3
HIGH_HZ = 1e9


def _bisect(function, low, high, steps=80):
    """Root of function between low and high on a log scale; signs must differ."""
    value_low = function(low)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        value = function(middle)
        if (value > 0) == (value_low > 0):
            low, value_low = middle, value
        else:
            high = middle
    return math.sqrt(low * high)


def crossover_hz(loop):
    magnitude = lambda f: abs(loop.open_loop(f)) - 1.0
    if magnitude(LOW_HZ) <= 0 or magnitude(HIGH_HZ) >= 0:
        raise ValueError("loop gain does not cross unity between 1 kHz and 1 GHz")
    return _bisect(magnitude, LOW_HZ, HIGH_HZ)


def phase_margin_deg(loop, delay=0.0):
    """Phase margin at the crossover. delay in s adds exp(-s delay), for the
    detector's sampling (half a reference period)."""
    crossing = crossover_hz(loop)
    phase = np.angle(loop.open_loop(crossing), deg=True) - 360.0 * crossing * delay
    return 180.0 + phase


def bandwidth_hz(loop):
    """Highest frequency at which the closed loop is 3 dB below its low-frequency gain."""
    grid = np.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ), 2001)
    excess = np.abs(loop.closed_loop(grid)) ** 2 - 0.5
    above = np.nonzero(excess > 0)[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise ValueError("closed loop does not fall 3 dB between 1 kHz and 1 GHz")
    last = above[-1]
    function = lambda f: abs(loop.closed_loop(f)) ** 2 - 0.5
    return _bisect(function, grid[last], grid[last + 1])


def peaking_db(loop):
    grid = np.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ), 4001)
    return float(20.0 * np.log10(np.max(np.abs(loop.closed_loop(grid)))))


# ------------------------------------------------------------------------------
# pump trim of lilac_sequencer
# ------------------------------------------------------------------------------
TRIM_PRODUCT = 1311
CODE_MIN = 8
CODE_MAX = 63


class TrimFailed(Exception):
    pass


def trim_code(gain_count):
    """Pump code the sequencer sets for a gain count, with its arithmetic:
    the smallest code from CODE_MIN whose gain times (2 code + 1) reaches
    2 TRIM_PRODUCT, and calibration failed outside the range."""
    if isinstance(gain_count, bool) or not isinstance(gain_count, (int, np.integer)):
        raise ValueError(f"gain count must be an integer: {gain_count!r}")
    gain = int(gain_count)
    if gain <= 0 or gain * (2 * CODE_MIN - 1) >= 2 * TRIM_PRODUCT:
        raise TrimFailed(f"gain count {gain} outside the trim range")
    code = CODE_MIN
    product = gain * (2 * CODE_MIN + 1)
    while product < 2 * TRIM_PRODUCT:
        if code == CODE_MAX:
            raise TrimFailed(f"gain count {gain} needs a code above {CODE_MAX}")
        code += 1
        product += 2 * gain
    return code


def gain_counts(frequency_low, frequency_high, window=1024, ratio=30, reference=100e6):
    """Gain counts the sequencer can read for the oscillator at the forced low
    and high voltages (Hz): each window count is the floor or the ceiling of
    its exact value, depending on the phase at which the window opens."""
    exact_low = frequency_low / ratio * window / reference
    exact_high = frequency_high / ratio * window / reference
    lows = {math.floor(exact_low), math.ceil(exact_low)}
    highs = {math.floor(exact_high), math.ceil(exact_high)}
    return sorted({high - low for high in highs for low in lows})

# ==============================================================================
# coldstart.py                   power-up to lock flag from the sequencer
# ==============================================================================

import math
import re

import numpy as np

import spectrum


# The force switches of lilac_lf are 30 to 109 Ohm, and R1 is 4.2 kOhm, so
# the switch is taken at 100 Ohm.
SAMPLE_CYCLES = 16
FORCE_OHM = 100.0
FORCE_MID_V = 0.9
GAIN_HIGH_V = 1.3
NAMES = ("BIAS_CYCLES", "SETTLE_CYCLES", "SEARCH_WINDOW", "CHECK_WINDOW", "GAIN_WINDOW",
         "LOCK_WINDOW", "LOCK_TIMEOUT", "CODE_MIN", "TARGET_PPM")


# ------------------------------------------------------------------------------
# sequencer parameters
# ------------------------------------------------------------------------------
def read_sequencer(path):
    """Default parameter values of lilac_sequencer, which lilac_logic keeps."""
    with open(path) as handle:
        text = handle.read()
    values = {}
    for name in NAMES:
        found = re.findall(r"parameter\s+int\s+" + name + r"\s*=\s*(\d+)\s*[,)]", text)
        if len(found) != 1:
            raise ValueError(f"{path}: parameter {name} not found once")
        values[name] = int(found[0])
    return values


# ------------------------------------------------------------------------------
# schedule
# ------------------------------------------------------------------------------
def schedule_cycles(sequencer, code, neighbour=True):
    """Reference cycles from reset release to the loop's release, and the
    lock window after it. Every window waits up to one sample period for its
    first sample after the settling time, and the worst case is taken."""
    window = sequencer["SETTLE_CYCLES"] + SAMPLE_CYCLES
    search = 4 * (window + sequencer["SEARCH_WINDOW"])
    check = (2 if neighbour else 1) * (window + sequencer["CHECK_WINDOW"])
    gain = 2 * (window + sequencer["GAIN_WINDOW"])
    trim = code - sequencer["CODE_MIN"] + 1
    before = sequencer["BIAS_CYCLES"] + 1 + search + check + gain + trim
    return before, trim, sequencer["LOCK_WINDOW"] + SAMPLE_CYCLES


# ------------------------------------------------------------------------------
# acquisition
# ------------------------------------------------------------------------------
def release_state(loop, trim_cycles, lock_vtune, reference=spectrum.REFERENCE_HZ):
    """Filter voltages at the release, against the lock point. The gain state
    leaves C1 at 1.3 V, and during the trim cycles the force switch holds
    vctrl at 0.9 V while C1 discharges through R1."""
    seconds = trim_cycles / reference
    c1 = FORCE_MID_V + (GAIN_HIGH_V - FORCE_MID_V) * math.exp(-seconds / ((loop.r1 + FORCE_OHM) * loop.c1))
    offset = FORCE_MID_V - lock_vtune
    return (c1 - lock_vtune, offset, offset, 0.0)


def acquire(loop, state, sequencer, starts=np.linspace(-0.9, 0.9, 19)):
    """Cycles from the release to the lock flag, the worst over divider edges
    that start each offset in starts (reference periods) from the reference,
    and the largest detector error on the way.

    The running count difference can leave +-1 only once the phase has moved
    by more than a reference period since it was last cleared, so such a move
    is taken as a restart of the lock count. The detector is linear only
    within a period, so an error beyond it leaves the result undecided.
    """
    cycles = sequencer["LOCK_TIMEOUT"]
    needed = sequencer["LOCK_WINDOW"] // SAMPLE_CYCLES
    ratios = np.full(cycles, float(spectrum.NOMINAL_RATIO))
    worst_cycles = 0
    worst_error = 0.0
    for start in starts:
        initial = tuple(state[:3]) + (-start * spectrum.NOMINAL_RATIO,)
        error = -spectrum.output_phase(loop, ratios, initial=initial) / spectrum.NOMINAL_RATIO
        worst_error = max(worst_error, float(np.max(np.abs(error))))
        cleared = error[0]
        good = 0
        locked = None
        for sample in range(SAMPLE_CYCLES, cycles + 1, SAMPLE_CYCLES):
            if abs(error[sample] - cleared) > 1.0:
                cleared = error[sample]
                good = 0
            else:
                good += 1
                if good == needed:
                    locked = sample
                    break
        if locked is None:
            raise ValueError(f"no lock within {cycles} cycles from a start of {start:+.2f} periods")
        worst_cycles = max(worst_cycles, locked)
    if worst_error >= 1.0:
        raise ValueError(f"detector error reaches {worst_error:.2f} periods, past its linear range")
    return worst_cycles, worst_error

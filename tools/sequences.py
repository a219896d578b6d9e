"""Code sequences of the Sumskew benches"""

FINE, WIDE = 0, 1
PERIOD = 10e-9
REF_START = 2e-9
CODE_CHANGE = 1.5e-9
SELECT_CHANGE = 6e-9

# Periods for the bias lines to recover
# A line returns to its level within a period of its own ramp, so an edge counts as settled
# two periods after a range change. The first ramp after the operating point runs slow, so
# the reset period and one more period at the first code come before any measured one.
SETTLE = 2
WARMUP = 3

# Function: both ranges, and the first edge after each range change against the settled one
FUNCTION_CODES = [0, 1, 15, 16, 17, 128, 254, 255]
FUNCTION = ([(code, FINE) for code in FUNCTION_CODES]
            + [(0, WIDE)] * (1 + SETTLE) + [(code, WIDE) for code in FUNCTION_CODES[1:]]
            + [(255, FINE)] * (1 + SETTLE))

# Duty limits: both ends of each range, each code first after a range change and then settled
DUTY = ([(0, FINE), (255, FINE)] + [(255, WIDE)] * (1 + SETTLE)
        + [(0, WIDE)] + [(0, FINE)] * (1 + SETTLE))

# Code sweeps: 64 sampled codes and one whole coarse interval
# They run as three parts side by side. Neighbouring parts share a code, and every coarse step
# and every interpolated step lies inside one part.
SWEEP_PARTS = [list(range(0, 81, 4)), list(range(80, 112, 4)) + list(range(112, 129)),
               list(range(128, 256, 4))]
SWEEP_CODES = sorted(set().union(*SWEEP_PARTS))

# Supply step: quiet and stepped periods of codes 0 and 255
SUPPLY_STEP_CODES = [0, 255, 0, 255, 0, 255]

# Power: sixteen codes spread over the range, in the fine range and then in the wide range
# No settling periods separate the ranges, because the figure is a charge over sixteen periods
# and not an edge. The inputs then wrap to the first step, so that the last wide period loads
# a new code and range on its falling edge, as the last fine period does. Without it the wide
# average lacks one decoder change and reads low.
POWER_CODES = [17 * k for k in range(16)]
POWER = [(code, FINE) for code in POWER_CODES] + [(code, WIDE) for code in POWER_CODES]
WRAP = {"power": POWER[:1]}


# Interpolator: an even and an odd interval, then the wide step at the same taps
INTERP_CODES = list(range(0, 33))
INTERP = [(code, FINE) for code in INTERP_CODES] + [(0, WIDE), (0, WIDE), (16, WIDE)]

# Core through its tap path: one interval and the step into the next
CORE_PATH_CODES = list(range(17))

# History: every fourth code of one interval right after code 255 in the wide range, then settled
HISTORY_CODES = list(range(0, 17, 4))
HISTORY = [step for code in HISTORY_CODES for step in [(255, WIDE)] + [(code, FINE)] * (1 + SETTLE)]

# Coarse taps t0 to t16, each on its own route
TAPS = list(range(17))

# Whole-macro linearity: the first code of every interval and full scale, then code 0 again
MACRO_INL_CODES = list(range(0, 256, 16)) + [255]
MACRO_INL = [(code, FINE) for code in MACRO_INL_CODES + [0]]


def sequence(name, part=None):
    """(code, range) for each period after the first, which runs at the reset code 0 in the fine range.

    The first WARMUP steps repeat the first measured step. The tap sequence gives ("tap", k) instead,
    for benches that drive the selects of tap k directly.
    """
    steps = measured(name, part)
    return steps[:1] * WARMUP + steps


def measured(name, part=None):
    """The steps of a sequence that are measured, for a code sweep those of one part."""
    if name in ("codes_fine", "codes_wide"):
        if part not in range(len(SWEEP_PARTS)):
            raise KeyError(f"no part {part} of {name}")
        return [(code, FINE if name == "codes_fine" else WIDE) for code in SWEEP_PARTS[part]]
    if name == "function":
        return FUNCTION
    if name == "duty":
        return DUTY
    if name == "supply_step":
        return [(code, FINE) for code in SUPPLY_STEP_CODES]
    if name == "interp":
        return INTERP
    if name == "core_path":
        return [(code, FINE) for code in CORE_PATH_CODES]
    if name == "history":
        return HISTORY
    if name == "tap_inl":
        return [("tap", k) for k in TAPS]
    if name == "power":
        return POWER
    if name == "macro_inl":
        return MACRO_INL
    raise KeyError(f"no sequence {name}")

"""Code sequences of the Sumskew benches"""

FINE, WIDE = 0, 1
PERIOD = 10e-9
REF_START = 2e-9
CODE_CHANGE = 1.5e-9
SELECT_CHANGE = 6e-9

# Periods at code 0 after reset, while the bias lines reach their switching average
WARMUP = 3

# Function: both ranges, and the first edge after each range change beside a settled one
FUNCTION_CODES = [0, 1, 15, 16, 17, 128, 254, 255]
FUNCTION = ([(code, FINE) for code in FUNCTION_CODES]
            + [(0, WIDE)] + [(code, WIDE) for code in FUNCTION_CODES]
            + [(255, FINE), (255, FINE)])

# Duty limits: both ends of each range, each code first after a range change and then settled
DUTY = [(0, FINE), (255, FINE), (255, WIDE), (255, WIDE), (0, WIDE), (0, FINE), (0, FINE)]

# Code sweeps: 64 sampled codes and one whole coarse interval
SWEEP_CODES = sorted(set(range(0, 256, 4)) | set(range(113, 128)))

# Supply step: quiet and stepped periods of codes 0 and 255
SUPPLY_STEP_CODES = [0, 255, 0, 255, 0, 255]

# Power: sixteen codes spread over the range
POWER_CODES = [17 * k for k in range(16)]


# Interpolator: an even and an odd interval, then the wide step at the same taps
INTERP_CODES = list(range(0, 33))
INTERP = [(code, FINE) for code in INTERP_CODES] + [(0, WIDE), (0, WIDE), (16, WIDE)]

# Coarse taps t0 to t16, each on its own route
TAPS = list(range(17))


def sequence(name):
    """(code, range) for each period after the first, which runs at the reset code 0 in the fine range.

    The first WARMUP steps repeat the first measured step. The tap sequence gives ("tap", k) instead,
    for benches that drive the selects of tap k directly.
    """
    steps = measured(name)
    return steps[:1] * WARMUP + steps


def measured(name):
    """The steps of a sequence that are measured."""
    if name == "function":
        return FUNCTION
    if name == "duty":
        return DUTY
    if name == "codes_fine":
        return [(code, FINE) for code in SWEEP_CODES]
    if name == "codes_wide":
        return [(code, WIDE) for code in SWEEP_CODES]
    if name == "supply_step":
        return [(code, FINE) for code in SUPPLY_STEP_CODES]
    if name == "interp":
        return INTERP
    if name == "tap_inl":
        return [("tap", k) for k in TAPS]
    if name == "power":
        return [(code, FINE) for code in POWER_CODES]
    raise KeyError(f"no sequence {name}")

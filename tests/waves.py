"""Synthetic bench waveforms with known edges"""

VDD = 1.8
EDGE = 20e-12


def square(edges, end, step=5e-12):
    """Time and volts of a signal that rises and falls at the given (rise, fall) pairs, with linear 20 ps edges."""
    corners = [(0.0, 0.0)]
    for rise, fall in edges:
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    corners.append((end, 0.0))
    time, volts, t, k = [], [], 0.0, 0
    while t <= end:
        while k + 2 < len(corners) and corners[k + 1][0] < t:
            k += 1
        time.append(t)
        volts.append(level(corners[k:], t))
        t += step
    return time, volts


def level(corners, t):
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return corners[-1][1]


def run(delays, period=10e-9, start=2e-9, duty=0.5, extra=()):
    """ref and out of a run whose output rises delays[k] after the k-th reference edge and falls with ref."""
    ref_edges = [(start + k * period, start + k * period + duty * period) for k in range(len(delays) + 1)]
    out_edges = [(rise + delay, fall + 0.1e-9) for (rise, fall), delay in zip(ref_edges, delays) if delay is not None]
    out_edges = sorted(out_edges + list(extra))
    end = start + (len(delays) + 0.7) * period
    time, ref = square(ref_edges, end)
    _, out = square(out_edges, end)
    return time, ref, out


def write(path, time, columns):
    """An ngspice wrdata file with one time column and named vectors."""
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *columns]) + "\n")
        for k, moment in enumerate(time):
            handle.write(" ".join(f"{value:.9e}" for value in [moment, *(column[k] for column in columns.values())]) + "\n")

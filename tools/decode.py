"""Decoder outputs for a code, as the benches that bypass the decoder drive them"""


def decode(code, wide):
    """{line: level} of the mux selects, range and pair enables for a code and range."""
    if not 0 <= code <= 255 or wide not in (0, 1):
        raise ValueError(f"no code {code} in range {wide}")
    interval, fine = code >> 4, code & 15
    even_tap, odd_tap = (interval + 1) >> 1, interval >> 1
    levels = {f"sel_a{m}": int(m == even_tap) for m in range(9)}
    levels |= {f"sel_b{n}": int(n == odd_tap) for n in range(8)}
    levels |= {f"pair_a{j}": int((j < fine) == bool(interval & 1)) for j in range(16)}
    levels["wide"] = wide
    return levels | {complement(name): 1 - level for name, level in levels.items()}


def complement(name):
    """The name of a line's complement: sel_a3 gives sel_a_n3, wide gives wide_n."""
    stem = name.rstrip("0123456789")
    return f"{stem}_n{name[len(stem):]}"


def tap_code(k):
    """The fine-range code whose mux selects put tap t(k) on its route: 16 k, and 255 for t16."""
    return 255 if k == 16 else 16 * k


def tap(k):
    """Levels that send tap t(k) alone to the interpolator through its own route."""
    levels = decode(tap_code(k), 0)
    if k == 16:
        levels |= {f"pair_a{j}": 1 for j in range(16)} | {f"pair_a_n{j}": 0 for j in range(16)}
    return levels

#!/usr/bin/env python3
"""Code sequence of the edges bench and the PWL code sources that benches/edges.sp holds."""

# Sign-magnitude code taken by the drivers at rising clock edge 1, 2, ... (at 1 ns, 2 ns, ...).
# One period of FCW 128, then sign flips at full magnitude, then a sign flip at zero
# magnitude, which must move no net.
FCW128 = ["+0", "+90", "+127", "+90", "-0", "-90", "-127", "-90"]
CODES = ["+0", "+0"] + FCW128 + ["+127", "-127", "+127", "-0", "+0"]

PERIOD_NS = 1.0
CLOCK_TO_CODE_NS = 0.3
EDGE_NS = 0.05


def sign(code):
    return int(code.startswith("-"))


def magnitude(code):
    return abs(int(code))


def destination(code, bit):
    """Where bit sends its slices' current under code: 'p', 'n' or 'd'."""
    if not (magnitude(code) >> bit) & 1:
        return "d"
    return "n" if sign(code) else "p"


def level(code, bit):
    """Logic level of code input bit, 7 being the sign."""
    if bit == 7:
        return sign(code)
    return (magnitude(code) >> bit) & 1


def pwl(bit):
    # Each code follows the previous clock edge by the nco's clock-to-output estimate
    points = [(0.0, level(CODES[0], bit))]
    for index in range(1, len(CODES)):
        old, new = level(CODES[index - 1], bit), level(CODES[index], bit)
        if old != new:
            start = index * PERIOD_NS + CLOCK_TO_CODE_NS - EDGE_NS / 2
            points += [(start, old), (start + EDGE_NS, new)]
    pairs = [f"{time:g}n {'{vdd}' if value else '0'}" for time, value in points]
    return "\n+ ".join(" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8))


def main():
    for bit in range(7):
        print(f"VM{bit} m{bit}_src 0 PWL(\n+ {pwl(bit)})")
    print(f"VS s_src 0 PWL(\n+ {pwl(7)})")


if __name__ == "__main__":
    main()

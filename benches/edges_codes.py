#!/usr/bin/env python3
"""Code sequence of the edges bench and the PWL code sources that benches/edges.sp holds."""

# Sign-magnitude code taken by the drivers at rising clock edge 1, 2, ... (at 1 ns, 2 ns, ...).
# One period of FCW 128, then sign flips at full magnitude and at zero magnitude. At zero
# every group changes sides, bit 6 against all the others. The sign never flips on two
# edges in a row, so a bit-6 edge that comes more than a period late is still timed.
FCW128 = ["+0", "+90", "+127", "+90", "-0", "-90", "-127", "-90"]
CODES = ["+0", "+0"] + FCW128 + ["-127", "+127", "+127", "-127", "-0", "+0", "+0", "-0", "-0"]

# steering groups in the order of the switch-gate nets: bits 0 to 6, then halves A and B
GROUPS = ("0", "1", "2", "3", "4", "5", "6", "ha", "hb")

PERIOD_NS = 1.0
CLOCK_TO_CODE_NS = 0.3
EDGE_NS = 0.05


def sign(code):
    return int(code.startswith("-"))


def magnitude(code):
    return abs(int(code))


def destination(code, group):
    """Output that group steers its current to under code, 'p' or 'n' (offset binary)."""
    m, s = magnitude(code), sign(code)
    if group == "ha":
        up = (m & 1) | s
    elif group == "hb":
        up = (1 - (m & 1)) & s
    elif group == "6":
        up = 1 - s
    else:
        up = ((m >> (int(group) + 1)) & 1) ^ s
    return "p" if up else "n"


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

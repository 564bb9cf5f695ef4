#!/usr/bin/env python3
"""Print the code sources of benches/edges.sp: one PWL per magnitude bit and one for the sign."""

# Code captured at each rising clock edge, from edge 1 on (-0 is sign set, magnitude 0).
DIRECTED = ["+0", "+0", "+127", "+0", "-0", "-127", "-0", "+0", "+127", "-127", "+127", "+0"]
FCW128 = ["+0", "+90", "+127", "+90", "-0", "-90", "-127", "-90"]
CODES = DIRECTED + 3 * FCW128 + ["+0"]

EDGE = 50e-12


def level(code, bit):
    if bit == 7:
        return int(code.startswith("-"))
    return (abs(int(code)) >> bit) & 1


def pwl(bit):
    # Each code is set up half a clock period before its edge at 1 ns, 2 ns, ...
    points = [(0.0, level(CODES[0], bit))]
    for index in range(1, len(CODES)):
        old, new = level(CODES[index - 1], bit), level(CODES[index], bit)
        if old != new:
            start = index + 0.5 - EDGE * 1e9 / 2
            points += [(start, old), (start + EDGE * 1e9, new)]
    pairs = [f"{time:g}n {'{vdd}' if value else '0'}" for time, value in points]
    return "\n+ ".join(" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8))


def main():
    for bit in range(7):
        print(f"Vm{bit} m{bit}_src 0 pwl(\n+ {pwl(bit)})")
    print(f"Vs s_src 0 pwl(\n+ {pwl(7)})")


if __name__ == "__main__":
    main()

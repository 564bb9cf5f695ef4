#!/usr/bin/env python3
"""Icarus testbench and reset test of the nco, printing failures and unknown_outputs."""

import argparse
import os
import pathlib
import random
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tool  # noqa: E402
from model import sine_table  # noqa: E402
from tool import BenchError  # noqa: E402

FCWS = (128, 127, 120, 1, 511, 0, 2, 3, 64, 256, 341, 512, 640, 1023)

# FCW 1 needs a whole phase turn plus the pipeline
CYCLES = 1100

# fcw writes while running, as (fcw, cycles) runs
WRITES = (
    ((127, 300), (120, 300), (1, 1100)),
    ((1, 700), (1023, 5), (3, 200), (512, 1), (341, 300)),
)

# Random writes, some a cycle apart, with values that ripple a carry through every piece
RANDOM_SEED = 2
RANDOM_CYCLES = 4000
CARRY_VALUES = (1, 3, 255, 511, 513, 1023)

TOOL_TIMEOUT = 300


def random_writes(seed=RANDOM_SEED, cycles=RANDOM_CYCLES):
    generator = random.Random(seed)
    runs = []
    while sum(length for _, length in runs) < cycles:
        value = generator.choice((generator.randrange(1 << sine_table.PHASE_BITS),
                                  generator.choice(CARRY_VALUES)))
        runs.append((value, generator.choice((1, 2, 3, generator.randrange(4, 60)))))
    return tuple(runs)


def schedules():
    """The fcw on every rising edge of each case."""
    cases = [[fcw] * CYCLES for fcw in FCWS]
    cases += [[fcw for fcw, length in runs for _ in range(length)]
              for runs in (*WRITES, random_writes())]
    return cases


def write_cases(path, cases):
    """Write the reference streams for nco_tb and return the number of cycles written."""
    lines = []
    for fcws in cases:
        codes = sine_table.nco_codes(fcws)
        lines.append(f"{len(codes)} {sine_table.first_code_edge(codes)}")
        lines += [f"{fcw:03x} {code:02x}" for fcw, code in zip(fcws, codes)]
    path.write_text("\n".join(lines) + "\n")
    return sum(map(len, cases))


def run(command, log):
    return tool.run(command, log, TOOL_TIMEOUT)


def compile_bench(top, sources, output, work):
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"),
         "-I", str(ROOT / "tb"), "-s", top, "-o", str(output), *map(str, sources)],
        work / f"{top}.compile.log")


def figure(text, name, source):
    """The one integer printed as `name = N`; anything else is an error."""
    found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{source} printed {len(found)} lines '{name} = N', not one")
    return int(found[0])


def stream_failures(work, rtl):
    cases = schedules()
    cases_path = work / "cases.txt"
    expected_cycles = write_cases(cases_path, cases)
    binary = work / "nco_tb.vvp"
    compile_bench("nco_tb", [ROOT / "tb" / "nco_tb.sv", rtl], binary, work)
    text = run(["vvp", "-n", str(binary), f"+cases={cases_path}"], work / "nco_tb.log")

    if (figure(text, "cases", "nco_tb") != len(cases)
            or figure(text, "cycles", "nco_tb") != expected_cycles):
        raise BenchError("nco_tb did not run every case and cycle")
    return figure(text, "failures", "nco_tb")


def reset_unknowns(work, rtl):
    binary = work / "nco_reset_tb.vvp"
    compile_bench("nco_reset_tb", [ROOT / "tb" / "nco_reset_tb.sv", rtl], binary, work)
    text = run(["vvp", "-n", str(binary)], work / "nco_reset_tb.log")

    if figure(text, "checks", "nco_reset_tb") == 0:
        raise BenchError("nco_reset_tb checked nothing")
    return figure(text, "unknown_outputs", "nco_reset_tb")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "rtl" / "nco.sv",
                        help="nco source to test (default: rtl/nco.sv)")
    parser.add_argument("--work", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")),
                        help="folder for the compiled benches and logs")
    arguments = parser.parse_args(argv)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        if not arguments.rtl.is_file():
            raise BenchError(f"{arguments.rtl} does not exist")
        work = arguments.work.resolve()
        work.mkdir(parents=True, exist_ok=True)
        rtl = arguments.rtl.resolve()

        failures = stream_failures(work, rtl)
        unknown_outputs = reset_unknowns(work, rtl)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

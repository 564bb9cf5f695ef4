#!/usr/bin/env python3
"""Icarus testbench and reset test of the nco, printing failures and unknown_outputs."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import sine_table  # noqa: E402

FCWS = (128, 127, 120, 1, 511, 0, 2, 3, 64, 256, 341, 512, 640, 1023)

# FCW 1 needs a whole phase turn plus the pipeline
CYCLES = 1100

TOOL_TIMEOUT = 300


class BenchError(Exception):
    pass


def write_cases(path, fcws=FCWS, cycles=CYCLES):
    """Write the reference streams for nco_tb and return the number of cycles written."""
    lines = []
    for fcw in fcws:
        stream = sine_table.code_stream(fcw, cycles)
        lines.append(f"{fcw} {len(stream)}")
        lines += [f"{code:02x}" for code in stream]
    path.write_text("\n".join(lines) + "\n")
    return len(fcws) * cycles


def run(command, log):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TOOL_TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed: {error}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(map(str, command))} ran past {TOOL_TIMEOUT} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {done.returncode}, see {log}")
    return done.stdout


def compile_bench(top, sources, output, work):
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"),
         "-s", top, "-o", str(output), *map(str, sources)], work / f"{top}.compile.log")


def figure(text, name, source):
    """The one integer printed as `name = N`; anything else is an error."""
    found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{source} printed {len(found)} lines '{name} = N', not one")
    return int(found[0])


def stream_failures(work, rtl):
    cases = work / "cases.txt"
    expected_cycles = write_cases(cases)
    binary = work / "nco_tb.vvp"
    compile_bench("nco_tb", [ROOT / "tb" / "nco_tb.sv", rtl], binary, work)
    text = run(["vvp", "-n", str(binary), f"+cases={cases}"], work / "nco_tb.log")

    if figure(text, "cases", "nco_tb") != len(FCWS) or figure(text, "cycles", "nco_tb") != expected_cycles:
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

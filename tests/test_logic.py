import importlib.util
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic.py"
RTL = ROOT / "rtl" / "nco.sv"
FOLD_SLIP = ROOT / "tests" / "faults" / "nco_fold_slip.patch"

spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

sine_table = logic.sine_table


def run_bench(*arguments, env=None):
    return subprocess.run([sys.executable, str(BENCH), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=600)


def mutant(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    path = tmp_path / "nco.sv"
    path.write_text(text.replace(old, new))
    return path


def figures(stdout):
    lines = stdout.splitlines()
    assert len(lines) == 2
    return dict(line.split(" = ") for line in lines)


def test_bench_passes_on_the_rtl(tmp_path):
    done = run_bench("--work", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"failures": "0", "unknown_outputs": "0"}


def test_bench_runs_the_required_fcws_and_writes():
    cases = logic.schedules()
    held = {fcws[0]: len(fcws) for fcws in cases if len(set(fcws)) == 1}
    assert held[1] >= 1024 + sine_table.LATENCY
    for fcw in (120, 127, 128):
        assert fcw in held

    runs = [[fcw for index, fcw in enumerate(fcws) if index == 0 or fcws[index - 1] != fcw]
            for fcws in cases]
    assert [127, 120, 1] in runs
    assert any(len(run) > 20 for run in runs)


@pytest.mark.parametrize("old, new", [
    # no quadrant fold
    ("address <= address_turn ^ {{4{fold_carry[1]}}, {4{fold_carry[0]}}};", "address <= unfolded;"),
    # sign from the fold bit
    ("sign        <= phase_piece[9];", "sign        <= phase_piece[8];"),
    # carry lost inside every upper piece
    ("wire carry_mid = low_generate[p] | propagate[LOW] & carry_in;",
     "wire carry_mid = low_generate[p];"),
    # upper pieces take a write from the fcw register at once
    ("fcw_line[p-1]", "fcw_line[0]"),
    # every block passes its entry to the OR
    ("part_select[b] <= low_select & {4{high_select[b]}};", "part_select[b] <= low_select;"),
    # one synchronizer flop, so every code comes an edge early
    ("reset_n[r] <= reset_first;", "reset_n[r] <= 1'b1;"),
])
def test_bench_counts_wrong_streams(tmp_path, old, new):
    done = run_bench("--rtl", mutant(tmp_path, old, new), "--work", tmp_path / "work")
    assert done.returncode == 0, done.stderr
    assert int(figures(done.stdout)["failures"]) > 0


def test_bench_reports_a_latency_slip(tmp_path):
    rtl = mutant(tmp_path, "reset_n[r] <= reset_first;", "reset_n[r] <= 1'b1;")
    done = run_bench("--rtl", rtl, "--work", tmp_path / "work")
    assert done.returncode == 0, done.stderr
    log = (tmp_path / "work" / "nco_tb.log").read_text()
    due = sine_table.LATENCY
    assert f"latency: case 1 first code on edge {due - 1}, due on edge {due}" in log


def test_reset_test_counts_unknown_outputs(tmp_path):
    rtl = mutant(tmp_path, "      phase_piece <= '0;\n", "")
    done = run_bench("--rtl", rtl, "--work", tmp_path / "work")
    assert done.returncode == 0, done.stderr
    assert int(figures(done.stdout)["unknown_outputs"]) > 0


def test_fold_slip_patch_is_caught(tmp_path):
    patch = shutil.which("patch")
    assert patch is not None, "patch is not installed"
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL, tmp_path / "rtl" / "nco.sv")
    applied = subprocess.run([patch, "-p1", "-i", str(FOLD_SLIP)], cwd=tmp_path,
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    done = run_bench("--rtl", tmp_path / "rtl" / "nco.sv", "--work", tmp_path / "work")
    assert done.returncode == 0, done.stderr
    assert int(figures(done.stdout)["failures"]) > 0


def test_fold_slip_patch_says_what_it_is():
    head = FOLD_SLIP.read_text().split("\n--- ", 1)[0]
    assert head.startswith("Deliberate test bug")


def test_bench_fails_without_icarus(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    done = run_bench("--work", tmp_path, env=environment)
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_bench_fails_on_missing_or_broken_rtl(tmp_path):
    assert run_bench("--rtl", tmp_path / "absent.sv", "--work", tmp_path).returncode != 0

    broken = mutant(tmp_path, "endmodule", "")
    done = run_bench("--rtl", broken, "--work", tmp_path / "work")
    assert done.returncode != 0
    assert "failures" not in done.stdout


def compile_stream_bench(work, rtl=RTL):
    binary = work / "nco_tb.vvp"
    logic.compile_bench("nco_tb", [ROOT / "tb" / "nco_tb.sv", rtl], binary, work)

    def run(cases_text):
        cases = work / "cases.txt"
        cases.write_text(cases_text)
        return logic.run(["vvp", "-n", str(binary), f"+cases={cases}"], work / "nco_tb.log")

    return run


def cases_text(fcws, codes, first=None):
    first = sine_table.first_code_edge(codes) if first is None else first
    lines = [f"{len(codes)} {first}"] + [f"{fcw:03x} {code:02x}" for fcw, code in zip(fcws, codes)]
    return "\n".join(lines) + "\n"


@pytest.fixture
def stream_bench(tmp_path):
    return compile_stream_bench(tmp_path)


def test_stream_bench_counts_one_wrong_code(stream_bench):
    fcws = [128] * 20
    codes = sine_table.nco_codes(fcws)
    codes[15] = 0x7E
    text = stream_bench(cases_text(fcws, codes, first=sine_table.LATENCY))
    assert logic.figure(text, "failures", "nco_tb") == 1
    assert logic.figure(text, "cycles", "nco_tb") == 20


def test_stream_bench_checks_the_first_code_edge(stream_bench):
    fcws = [128] * 20
    codes = sine_table.nco_codes(fcws)
    text = stream_bench(cases_text(fcws, codes, first=sine_table.LATENCY + 1))
    assert logic.figure(text, "failures", "nco_tb") == 1
    assert "first code on edge 12, due on edge 13" in text


def test_stream_bench_applies_writes(stream_bench):
    fcws = [127] * 40 + [120] * 40 + [1] * 40
    codes = sine_table.nco_codes(fcws)
    text = stream_bench(cases_text(fcws, codes))
    assert logic.figure(text, "failures", "nco_tb") == 0

    # the same codes against a bench that never writes must differ
    text = stream_bench(cases_text([127] * len(fcws), codes))
    assert logic.figure(text, "failures", "nco_tb") > 0


def test_fcw_128_alone_misses_a_lost_low_carry(tmp_path):
    rtl = mutant(tmp_path, "assign {carry_next[0], phase_next[1:0]} =",
                 "assign {carry_next[0], phase_next[1:0]} = 3'b011 &")
    run = compile_stream_bench(tmp_path, rtl)
    for fcw, caught in ((128, False), (1, True)):
        fcws = [fcw] * 40
        text = run(cases_text(fcws, sine_table.nco_codes(fcws)))
        assert (logic.figure(text, "failures", "nco_tb") > 0) == caught


@pytest.mark.parametrize("text", ["20 12\n000 00\n000 00\n080 5a\n", "20 12\n000 00\nhello 3\n"])
def test_stream_bench_fails_on_garbled_cases(stream_bench, text):
    with pytest.raises(logic.BenchError):
        stream_bench(text)

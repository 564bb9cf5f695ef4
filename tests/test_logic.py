import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic.py"
RTL = ROOT / "rtl" / "nco.sv"

spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def run_bench(*arguments, env=None):
    return subprocess.run([sys.executable, str(BENCH), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=600)


def mutant(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    path = tmp_path / "nco.sv"
    path.write_text(text.replace(old, new, 1))
    return path


def figures(stdout):
    lines = stdout.splitlines()
    assert len(lines) == 2
    return dict(line.split(" = ") for line in lines)


def test_bench_passes_on_the_rtl(tmp_path):
    done = run_bench("--work", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"failures": "0", "unknown_outputs": "0"}


@pytest.mark.parametrize("old, new", [
    ("address      <= phase[8] ? ~phase[7:0] : phase[7:0];", "address      <= phase[7:0];"),
    ("address_sign <= phase[9];", "address_sign <= phase[8];"),
    ("phase <= phase + fcw;", "phase <= phase + {fcw[8:0], 1'b0};"),
])
def test_bench_counts_wrong_streams(tmp_path, old, new):
    done = run_bench("--rtl", mutant(tmp_path, old, new), "--work", tmp_path / "work")
    assert done.returncode == 0, done.stderr
    assert int(figures(done.stdout)["failures"]) > 0


def test_reset_test_counts_unknown_outputs(tmp_path):
    rtl = mutant(tmp_path, "    if (!rst_n)\n      phase <= 10'd0;\n    else\n      phase <= phase + fcw;",
                 "    phase <= phase + fcw;")
    done = run_bench("--rtl", rtl, "--work", tmp_path / "work")
    assert done.returncode == 0, done.stderr
    assert int(figures(done.stdout)["unknown_outputs"]) > 0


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


@pytest.fixture
def stream_bench(tmp_path):
    binary = tmp_path / "nco_tb.vvp"
    logic.compile_bench("nco_tb", [ROOT / "tb" / "nco_tb.sv", RTL], binary, tmp_path)

    def run(cases_text):
        cases = tmp_path / "cases.txt"
        cases.write_text(cases_text)
        return logic.run(["vvp", "-n", str(binary), f"+cases={cases}"], tmp_path / "nco_tb.log")

    return run


def test_stream_bench_counts_one_wrong_code(stream_bench):
    codes = [f"{code:02x}" for code in logic.sine_table.code_stream(128, 12)]
    codes[4] = "7e"
    text = stream_bench("128 12\n" + "\n".join(codes) + "\n")
    assert logic.figure(text, "failures", "nco_tb") == 1
    assert logic.figure(text, "cycles", "nco_tb") == 12


@pytest.mark.parametrize("cases_text", ["128 12\n00\n00\n5a\n", "128 2\n00\n00\nhello 3\n"])
def test_stream_bench_fails_on_garbled_cases(stream_bench, cases_text):
    with pytest.raises(logic.BenchError):
        stream_bench(cases_text)

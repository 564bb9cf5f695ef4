from pathlib import Path

import numpy as np
import pytest

from meas import ngspice_io
from meas.ngspice_io import (defined_subcircuits, parse_figures, read_figures, read_wrdata,
                             schematic_includes)

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "tran_known.txt"
VECTORS = ["v(pin)", "v(out_p)", "v(out_n)", "i(vdda)"]


def test_reads_single_scale_file():
    data = read_wrdata(KNOWN, VECTORS)
    assert list(data) == ["time"] + VECTORS
    assert data["time"].size == 1008
    assert data["time"][-1] == pytest.approx(100e-9, rel=1e-12)
    assert data["v(pin)"][0] == pytest.approx(5e-3, rel=1e-9)
    assert np.all(data["i(vdda)"] == -2e-3)


def test_names_match_without_case():
    data = read_wrdata(KNOWN, ["V(PIN)", "v(Out_P)", "v(out_n)", "I(vdda)"])
    assert "v(out_p)" in data


def test_header_mismatch_fails():
    with pytest.raises(ValueError, match="do not match"):
        read_wrdata(KNOWN, ["v(pin)", "v(out_n)", "v(out_p)", "i(vdda)"])
    with pytest.raises(ValueError, match="do not match"):
        read_wrdata(KNOWN, ["v(pin)", "v(out_p)"])


def test_several_scales_fail():
    with pytest.raises(ValueError, match="wr_singlescale"):
        read_wrdata(CASES / "tran_multiscale.txt")


def test_missing_header_fails():
    with pytest.raises(ValueError, match="wr_vecnames"):
        read_wrdata(CASES / "tran_noheader.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.txt"):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(FileNotFoundError, match="absent.log"):
        read_figures(tmp_path / "absent.log")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n  \n")
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(empty)
    with pytest.raises(ValueError, match="empty"):
        read_figures(empty)


def test_header_without_rows_fails(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(KNOWN.read_text().splitlines()[0] + "\n")
    with pytest.raises(ValueError, match="no data rows"):
        read_wrdata(path)


@pytest.mark.parametrize("bad, message", [
    ("6.0000O000e-01", "not a number"),
    ("nan", "nan"),
    ("", "4 columns"),
])
def test_garbled_row_fails(tmp_path, bad, message):
    lines = KNOWN.read_text().splitlines()
    tokens = lines[500].split()
    tokens[2] = bad
    lines[500] = "  ".join(tokens)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=f"line 501.*{message}"):
        read_wrdata(path, VECTORS)


def test_reads_printed_figures():
    figures = read_figures(CASES / "run.log", ["gain_db", "power_mw"])
    assert figures == {"gain_db": 12.25, "power_mw": 1.44}


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="hrr3_db"):
        read_figures(CASES / "run.log", ["gain_db", "hrr3_db"])


@pytest.mark.parametrize("line, message", [
    ("gain_db = 1.2.3", "not a number"),
    ("gain_db = failed", "not a number"),
    ("gain_db = nan", "nan"),
    ("gain_db = -inf", "inf"),
])
def test_garbled_figure_fails(line, message):
    with pytest.raises(ValueError, match=f"line 2.*{message}"):
        parse_figures("power_mw = 1.44\n" + line + "\n")


def test_repeated_figure_fails():
    with pytest.raises(ValueError, match="twice"):
        parse_figures("gain_db = 12\ngain_db = 13\n")


def test_schematics_only_for_missing_subcircuits(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.SUBCKT Bank g out\nR1 g out 1k\n.ends\n"
                       ".subckt load out vref\nR1 out vref 1k\n.ends\n")
    assert defined_subcircuits(netlist) == {"bank", "load"}
    lines = schematic_includes(netlist, ["bias", "bank", "cmfb", "load"], "/project/cells")
    assert lines == ".include /project/cells/bias.sp\n.include /project/cells/cmfb.sp\n"


def test_schematics_from_missing_or_empty_netlist_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        schematic_includes(tmp_path / "none.spice", ["bank"], "/project/cells")
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(ValueError):
        schematic_includes(empty, ["bank"], "/project/cells")


AC_TEXT = """ frequency       v(b)            v(b)            i(v1)           i(v1)
 1.00000000e+06  9.99960523e-01 -6.28293727e-03 -3.94768591e-08 -6.28293727e-06
 1.00000000e+08  7.16956800e-01 -4.50477243e-01 -2.83043200e-04 -4.50477243e-04
"""


def test_ac_wrdata_pairs_real_and_imaginary(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC_TEXT)
    frequency, vectors = ngspice_io.read_ac_wrdata(path, ["v(b)", "i(v1)"])
    assert frequency.tolist() == [1e6, 1e8]
    assert vectors["v(b)"][1] == pytest.approx(0.7169568 - 0.4504772j)
    assert vectors["i(v1)"][0] == pytest.approx(-3.94768591e-08 - 6.28293727e-06j)


def test_ac_wrdata_refuses_a_wrong_or_short_file(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC_TEXT)
    with pytest.raises(ValueError, match="does not match"):
        ngspice_io.read_ac_wrdata(path, ["i(v1)", "v(b)"])
    path.write_text(AC_TEXT.replace("-4.50477243e-04", ""))
    with pytest.raises(ValueError, match="columns"):
        ngspice_io.read_ac_wrdata(path, ["v(b)", "i(v1)"])
    path.write_text(AC_TEXT.splitlines()[0])
    with pytest.raises(ValueError, match="no data rows"):
        ngspice_io.read_ac_wrdata(path, ["v(b)", "i(v1)"])

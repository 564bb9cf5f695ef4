import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import conversion  # noqa: E402


@pytest.fixture
def tco_file(tmp_path, monkeypatch):
    path = tmp_path / "nco_tco.inc"
    monkeypatch.setattr(conversion, "TCO_FILE", path)
    return path


def test_clock_to_output_by_process(tco_file):
    tco_file.write_text("* generated\n.param tco_slow=1.1n tco_fast=0.47n tco_typical=0.7n\n")
    assert [conversion.clock_to_output(p) for p in ("ss", "ff", "tt")] == ["1.1n", "0.47n",
                                                                          "0.7n"]
    harness = conversion.harness_text("ss")
    assert ".param tco=1.1n" in harness and ".param tco=0.29n" not in harness
    assert "$ROOT" not in harness


def test_a_missing_corner_or_process_fails(tco_file):
    tco_file.write_text(".param tco_slow=1.1n tco_fast=0.47n\n")
    with pytest.raises(ValueError, match="process tt"):
        conversion.clock_to_output("tt")
    with pytest.raises(ValueError, match="process sf"):
        conversion.clock_to_output("sf")

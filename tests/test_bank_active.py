import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "bank_active", Path(__file__).resolve().parents[1] / "layout" / "bank_active.py")
bank_active = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bank_active)

NETLIST = """* bank, extracted
.subckt bank out vcn vdda vssa
X0 out vcn n1 vssa sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.3u
X1 n1 vcn out vssa sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.3u
X2 vdda vdda vdda vdda sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.3u
X3 vssa vdda vssa vssa sg13_lv_nmos w=3u l=10u
X4 vssa vdda vssa vssa sg13_lv_nmos w=3u l=10u
X5 n2 vcn out vssa sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.3u
Cw0 out vcn 1.5e-16
.ends bank
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XA")]


def test_inert_dropped_and_parallel_merged():
    text, counts = bank_active.reduce_netlist(NETLIST)
    assert counts == {"dropped": 1, "devices": 5, "instances": 3}
    found = devices(text)
    multiples = sorted(next((w for w in words if w.startswith("m=")), "m=1") for words in found)
    assert multiples == ["m=1", "m=2", "m=2"]
    assert not any(words[1:5] == ["vdda"] * 4 for words in found)
    assert "Cw0 out vcn 1.5e-16" in text
    assert text.index("XA") < text.index(".ends bank")


def test_swapped_fingers_keep_their_geometry():
    text, _ = bank_active.reduce_netlist(NETLIST)
    pair = next(words for words in devices(text) if "m=2" in words and "vcn" in words)
    nets = pair[1:5]
    parameters = dict(word.split("=") for word in pair[6:])
    drain_area = parameters["ad"] if nets[0] == "out" else parameters["as"]
    assert drain_area == "0.76p"
    single = next(words for words in devices(text) if "n2" in words)
    assert "m=2" not in single


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("w=4u l=0.3u\nX1", "w=4u l\nX1"), "name=value"),
    (NETLIST.replace(".ends bank\n", ""), ".ends"),
    ("* empty\n.subckt bank a\n.ends bank\n", "no active MOS"),
    (NETLIST.replace("X5 n2 vcn", "X5 n2"), "too short"),
])
def test_garbled_netlist_fails(netlist, message):
    with pytest.raises(ValueError, match=message):
        bank_active.reduce_netlist(netlist)


def test_missing_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["bank_active.py", str(tmp_path / "none.spice"),
                                     str(tmp_path / "out.spice")])
    with pytest.raises(FileNotFoundError):
        bank_active.main()

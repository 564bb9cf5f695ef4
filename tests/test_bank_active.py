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
    assert counts == {"dropped": 1, "devices": 5, "instances": 3, "grounded": 0}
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


def test_series_bleeds_stay_apart():
    # a half slice's bleed: two equal devices in series on one gate, which are no parallel pair
    series = NETLIST.replace("Cw0", "X6 cn vdda mid vssa sg13_lv_nmos w=0.15u l=4u\n"
                                    "X7 mid vdda gn vssa sg13_lv_nmos w=0.15u l=4u\nCw0")
    text, counts = bank_active.reduce_netlist(series)
    assert counts == {"dropped": 1, "devices": 7, "instances": 5, "grounded": 0}
    bleeds = [words for words in devices(text) if "mid" in words]
    assert sorted(sorted({words[1], words[3]}) for words in bleeds) == [["cn", "mid"], ["gn", "mid"]]
    assert not any(word.startswith("m=") for words in bleeds for word in words)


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


COUPLED = NETLIST.replace("Cw0 out vcn 1.5e-16\n", """Cw0 out vcn 1.5e-16
Cw1 out n1 4e-18
Cw2 n1 n2 6e-18
Cw3 out vssa 2e-18
Cw4 n2 out 9.99e-18
""")


def capacitance(text):
    """Total capacitance on each net, from every capacitor line."""
    totals = {}
    for line in text.splitlines():
        if line.startswith("C"):
            _, first, second, value = line.split()
            for net in (first, second):
                totals[net] = totals.get(net, 0.0) + float(value)
    return totals


def test_small_coupling_grounded_and_totals_kept():
    text, counts = bank_active.reduce_netlist(COUPLED)
    assert counts["grounded"] == 3
    # the 150 aF coupling and the capacitor that already goes to vssa stay as they were
    assert "Cw0 out vcn 1.5e-16" in text and "Cw3 out vssa 2e-18" in text
    assert not any(name in text for name in ("Cw1 ", "Cw2 ", "Cw4 "))
    grounded = {line.split()[1]: float(line.split()[3]) for line in text.splitlines()
                if line.startswith("CG")}
    assert grounded == pytest.approx({"n1": 5e-18, "n2": 7.995e-18, "out": 6.995e-18})
    before, after = capacitance(COUPLED), capacitance(text)
    for net in ("out", "n1", "n2", "vcn"):
        assert after[net] == pytest.approx(before[net])
    assert text.index("CG") < text.index(".ends bank")


def test_coupling_at_the_floor_stays():
    text, counts = bank_active.reduce_netlist(COUPLED.replace("9.99e-18", "1e-17"))
    assert counts["grounded"] == 2
    assert "Cw4 n2 out 1e-17" in text


@pytest.mark.parametrize("line, message", [
    ("Cw1 out n1\n", "name net net value"),
    ("Cw1 out n1 4aF\n", "not a number"),
])
def test_garbled_capacitor_fails(line, message):
    with pytest.raises(ValueError, match=message):
        bank_active.reduce_netlist(COUPLED.replace("Cw1 out n1 4e-18\n", line))

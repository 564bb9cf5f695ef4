import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas import edges
from meas.edges import BITS, DESTINATIONS, edge_figures, net_name

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
RAMP = 40e-12
STEP = 2e-12

# Linear 40 ps edges: a level of 1.0 V (pmos 0.2 V) is passed 13.33 ps after the
# on-going edge's mid point and 13.33 ps before the off-going edge's mid point.
LEVEL_N = 1.0
LEVEL_P = 0.2
LEVEL_OFFSET = (1.0 / VDD - 0.5) * RAMP


def load_codes():
    spec = importlib.util.spec_from_file_location("edges_codes",
                                                  ROOT / "benches" / "edges_codes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def edge_waveform(time, start_high, edges):
    """Linear RAMP-long edges, each given as (mid time, rising)."""
    points = [(0.0, VDD if start_high else 0.0)]
    for mid, rising in edges:
        points += [(mid - RAMP / 2, 0.0 if rising else VDD),
                   (mid + RAMP / 2, VDD if rising else 0.0)]
    return np.interp(time, *zip(*points))


def build_run(destinations, on_delay=100e-12, off_delay=150e-12, pmos_shift=5e-12,
              late=None, edges_after=0.8e-9):
    """Clock and switch-gate nets for destinations[edge][bit], clock edges at 1, 2, ... ns."""
    late = late or {}
    count = len(destinations)
    time = np.arange(0, count * 1e-9 + edges_after, STEP)
    clock_points = [(0.0, 0.0)]
    for edge in range(1, count + 1):
        clock_points += [(edge * 1e-9 - 25e-12, 0.0), (edge * 1e-9 + 25e-12, VDD),
                         (edge * 1e-9 + 475e-12, VDD), (edge * 1e-9 + 525e-12, 0.0)]
    clock = np.interp(time, *zip(*clock_points))

    nets = {}
    for bit in range(BITS):
        path = ["d"] + [row[bit] for row in destinations]
        for destination in DESTINATIONS:
            for branch in ("n", "p"):
                shift = pmos_shift if branch == "p" else 0.0
                edges = []
                for edge in range(1, count + 1):
                    before, after = path[edge - 1], path[edge]
                    if before == after or destination not in (before, after):
                        continue
                    going_on = destination == after
                    delay = (on_delay if going_on else off_delay) + shift
                    delay += late.get((edge, bit), 0.0)
                    edges.append((edge * 1e-9 + delay, going_on == (branch == "n")))
                start_high = (destination == "d") == (branch == "n")
                nets[net_name(destination, bit, branch)] = edge_waveform(time, start_high,
                                                                         edges)
    return time, clock, nets


def figures_of(destinations, vddd=None, **options):
    time, clock, nets = build_run(destinations, **options)
    supply = np.full(time.shape, VDD) if vddd is None else vddd(time)
    return edge_figures(time, clock, nets, supply, VDD, LEVEL_N, LEVEL_P,
                        codes=destinations)


ALL = lambda destination: [destination] * BITS  # noqa: E731
SEQUENCE = [ALL("p"), ALL("n"), ALL("d"), ALL("n"), ALL("p"), ALL("d")]


def test_delays_and_overlap_of_known_edges():
    result = figures_of(SEQUENCE)
    for bit in range(BITS):
        assert result[f"delay_rise_ps_{bit}"] == pytest.approx(100, abs=0.01)
        assert result[f"delay_fall_ps_{bit}"] == pytest.approx(150, abs=0.01)
        assert result[f"delay_fall_b_ps_{bit}"] == pytest.approx(105, abs=0.01)
        assert result[f"delay_rise_b_ps_{bit}"] == pytest.approx(155, abs=0.01)
    assert result["overlap_ps"] == pytest.approx(50 - 2 * LEVEL_OFFSET * 1e12, abs=0.01)
    assert result["overlap_ps"] == pytest.approx(23.333, abs=0.01)
    assert result["skew_ps"] == pytest.approx(0, abs=0.01)
    assert result["delay_spread_ps"] == pytest.approx(0, abs=0.01)
    assert result["droop_mv"] == pytest.approx(0, abs=1e-9)


def test_break_before_make_is_negative():
    result = figures_of(SEQUENCE, on_delay=150e-12, off_delay=100e-12)
    assert result["overlap_ps"] == pytest.approx(-50 - 2 * LEVEL_OFFSET * 1e12, abs=0.01)
    assert result["delay_rise_ps_3"] == pytest.approx(150, abs=0.01)
    assert result["delay_fall_ps_3"] == pytest.approx(100, abs=0.01)


def test_skew_is_the_worst_spread_at_one_edge():
    # Bit 6 is 3 ps late at edge 2 and bit 0 is 7 ps early at edge 4, and the other way round.
    for first, second in ((3e-12, -7e-12), (-7e-12, 3e-12)):
        result = figures_of(SEQUENCE, late={(2, 6): first, (4, 0): second})
        assert result["skew_rise_ps"] == pytest.approx(7, abs=0.01)
        assert result["skew_fall_ps"] == pytest.approx(7, abs=0.01)
        assert result["skew_ps"] == pytest.approx(7, abs=0.01)
        assert result["delay_spread_ps"] == pytest.approx(7, abs=0.01)


def test_skew_counts_only_bits_that_move_together():
    # Bit 2 alone moves at edge 2, 20 ps later than every edge elsewhere.
    rows = [ALL("p"), ["p", "p", "d", "p", "p", "p", "p"], ALL("n"), ALL("d")]
    result = figures_of(rows, late={(2, 2): 20e-12})
    assert result["skew_ps"] == pytest.approx(0, abs=0.01)
    assert result["delay_spread_ps"] == pytest.approx(20, abs=0.01)


def test_overlap_takes_the_smallest_lead():
    for late_edge in (2, 5):
        result = figures_of(SEQUENCE, late={(late_edge, 4): 10e-12})
        # A late bit delays both of its edges, so its lead is unchanged.
        assert result["overlap_ps"] == pytest.approx(23.333, abs=0.01)
    time, clock, nets = build_run(SEQUENCE)
    on = nets[net_name("n", 5, "n")]
    nets[net_name("n", 5, "n")] = np.interp(time - 30e-12, time, on)
    result = edge_figures(time, clock, nets, np.full(time.shape, VDD), VDD, LEVEL_N,
                          LEVEL_P)
    assert result["overlap_ps"] == pytest.approx(23.333 - 30, abs=0.05)
    assert result["overlap_max_ps"] == pytest.approx(23.333 + 30, abs=0.05)


def test_droop_and_overshoot_after_the_first_edge():
    def supply(time):
        dip = -0.007 * np.exp(-((time - 3.3e-9) / 50e-12) ** 2)
        bump = 0.002 * np.exp(-((time - 4.6e-9) / 50e-12) ** 2)
        early = -0.05 * np.exp(-((time - 0.3e-9) / 50e-12) ** 2)
        return VDD + dip + bump + early
    result = figures_of(SEQUENCE, vddd=supply)
    assert result["droop_mv"] == pytest.approx(7, abs=0.01)
    assert result["overshoot_mv"] == pytest.approx(2, abs=0.01)


def test_wrong_destination_fails():
    swapped = [ALL("n")] + SEQUENCE[1:]
    time, clock, nets = build_run(SEQUENCE)
    with pytest.raises(ValueError, match="the code asks for n"):
        edge_figures(time, clock, nets, np.full(time.shape, VDD), VDD, LEVEL_N, LEVEL_P,
                     codes=swapped)


def test_two_nets_on_fails():
    time, clock, nets = build_run(SEQUENCE)
    nets[net_name("p", 3, "n")] = np.full(time.shape, VDD)
    with pytest.raises(ValueError, match="bit 3"):
        edge_figures(time, clock, nets, np.full(time.shape, VDD), VDD, LEVEL_N, LEVEL_P)


@pytest.mark.parametrize("change, message", [
    (lambda run: run[2].pop("en_d_b6"), "no waveform for en_d_b6"),
    (lambda run: run[2]["en_n2"].__setitem__(500, np.nan), "NaN"),
    (lambda run: run[1].fill(0.0), "rising clock edges"),
    (lambda run: run[2].update(en_p1=run[2]["en_p1"][:-1]), "shape"),
])
def test_bad_waveforms_fail(change, message):
    run = build_run(SEQUENCE)
    change(run)
    time, clock, nets = run
    with pytest.raises(ValueError, match=message):
        edge_figures(time, clock, nets, np.full(time.shape, VDD), VDD, LEVEL_N, LEVEL_P)


def test_level_outside_supply_fails():
    time, clock, nets = build_run(SEQUENCE)
    with pytest.raises(ValueError, match="level_n"):
        edge_figures(time, clock, nets, np.full(time.shape, VDD), VDD, 1.3, LEVEL_P)


def write_bench_run(directory, log="switch_level_n = 1.0\nswitch_level_p = 0.2\n"):
    codes = load_codes()
    rows = [[codes.destination(code, bit) for bit in range(BITS)] for code in codes.CODES]
    time, clock, nets = build_run(rows)
    columns = {"time": time, "v(clk)": clock, "v(vddd)": np.full(time.shape, VDD),
               "i(vddd)": np.full(time.shape, -2e-3)}
    columns.update({f"v({edges.NETS_IN}{name})": values for name, values in nets.items()})
    np.savetxt(directory / "edges.txt", np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="", fmt="%.9e")
    (directory / "run.log").write_text(log)


def test_post_script_reads_the_run(tmp_path, monkeypatch, capsys):
    write_bench_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    edges.main()
    printed = capsys.readouterr().out
    assert "overlap_ps = 23.333" in printed
    assert "delay_rise_b_ps_6 = 155.000" in printed
    assert "skew_ps = 0.000" in printed
    assert "power_mw = 2.400" in printed


@pytest.mark.parametrize("log, message", [
    ("switch_level_n = 1.0\n", "switch_level_p"),
    ("switch_level_n = 1.0\nswitch_level_p = x\n", "not a number"),
])
def test_post_script_with_a_bad_log_fails(tmp_path, monkeypatch, log, message):
    write_bench_run(tmp_path, log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError, match=message):
        edges.main()


def test_post_script_without_waveforms_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("switch_level_n = 1.0\nswitch_level_p = 0.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(FileNotFoundError):
        edges.main()


def test_overlap_levels_stay_inside_the_swing():
    assert edges.overlap_levels(0.77, 0.41, 1.2) == pytest.approx((0.77, 0.41))
    assert edges.overlap_levels(1.079, 0.55, 1.08) == pytest.approx((0.972, 0.55))
    assert edges.overlap_levels(0.8, 0.05, 1.2) == pytest.approx((0.8, 0.12))
    with pytest.raises(ValueError):
        edges.overlap_levels(1.3, 0.4, 1.2)


def test_steering_delays_are_the_gate_handovers():
    # nmos nets hand over at (100 + 150) / 2 ps, pmos nets 5 ps later; bit 4 is 8 ps late
    # at edge 1 (d to p), so its on-delay towards out_p is the mean over edges 1 and 5.
    result = figures_of(SEQUENCE, late={(1, 4): 8e-12})
    delays = edges.steering_delays(result)
    assert delays.shape == (BITS, 2, 2)
    expected = 127.5e-12
    for bit in range(BITS):
        for output in range(2):
            for event in range(2):
                late = 4e-12 if (bit, output, event) == (4, 0, 0) else 0.0
                assert delays[bit, output, event] == pytest.approx(expected + late, abs=1e-15)


def test_steering_delays_need_every_event():
    with pytest.raises(ValueError, match="never turns on towards out_n"):
        figures_of([ALL("p"), ALL("d")])


def test_steering_of_any_run_matches_the_bench_figures():
    time, clock, nets = build_run(SEQUENCE, late={(1, 4): 8e-12, (3, 2): -6e-12})
    expected = edges.steering_delays(figures_of(SEQUENCE, late={(1, 4): 8e-12,
                                                                (3, 2): -6e-12}))
    found = edges.run_steering(time, clock, nets, VDD, (0.0, time[-1]))
    assert np.allclose(found, expected, atol=1e-15)
    # a window that leaves out the late edge at clock edge 1
    later = edges.run_steering(time, clock, nets, VDD, (1.5e-9, time[-1]))
    assert later[4, 0, 0] == pytest.approx(127.5e-12, abs=1e-15)


def test_steering_of_a_run_without_every_event_fails():
    time, clock, nets = build_run(SEQUENCE)
    with pytest.raises(ValueError, match="never turns"):
        edges.run_steering(time, clock, nets, VDD, (2.5e-9, 4.5e-9))

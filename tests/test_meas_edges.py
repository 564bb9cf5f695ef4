import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from meas import edges
from meas.edges import GROUPS, OUTPUTS, edge_figures, net_name

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
RAMP = 40e-12
STEP = 2e-12

# Linear 40 ps edges: a level of 1.0 V (pmos 0.2 V) is passed 13.33 ps after the
# on-going edge's mid point and 13.33 ps before the off-going edge's mid point.
LEVEL_N = 1.0
LEVEL_P = 0.2
LEVEL_OFFSET = (1.0 / VDD - 0.5) * RAMP

# code +0, the state that reset leaves
RESET = ["n", "n", "n", "n", "n", "n", "p", "n", "n"]
UNITS = dict(zip(GROUPS, [1, 2, 4, 8, 16, 32, 64, 0.5, 0.5]))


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
    """Clock and switch-gate nets for destinations[edge][group], clock edges at 1, 2, ... ns.

    late maps (clock edge, group name) to an extra delay of both of that group's edges.
    """
    late = late or {}
    count = len(destinations)
    time = np.arange(0, count * 1e-9 + edges_after, STEP)
    clock_points = [(0.0, 0.0)]
    for edge in range(1, count + 1):
        clock_points += [(edge * 1e-9 - 25e-12, 0.0), (edge * 1e-9 + 25e-12, VDD),
                         (edge * 1e-9 + 475e-12, VDD), (edge * 1e-9 + 525e-12, 0.0)]
    clock = np.interp(time, *zip(*clock_points))

    nets = {}
    for position, group in enumerate(GROUPS):
        path = [RESET[position]] + [row[position] for row in destinations]
        for output in OUTPUTS:
            for branch in ("n", "p"):
                shift = pmos_shift if branch == "p" else 0.0
                edges = []
                for edge in range(1, count + 1):
                    before, after = path[edge - 1], path[edge]
                    if before == after:
                        continue
                    going_on = output == after
                    delay = (on_delay if going_on else off_delay) + shift
                    delay += late.get((edge, group), 0.0)
                    edges.append((edge * 1e-9 + delay, going_on == (branch == "n")))
                start_high = (output == path[0]) == (branch == "n")
                nets[net_name(output, group, branch)] = edge_waveform(time, start_high, edges)
    return time, clock, nets


def figures_of(destinations, vddd=None, **options):
    time, clock, nets = build_run(destinations, **options)
    supply = np.full(time.shape, VDD) if vddd is None else vddd(time)
    return edge_figures(time, clock, nets, supply, VDD, LEVEL_N, LEVEL_P,
                        codes=destinations)


ALL = lambda output: [output] * len(GROUPS)  # noqa: E731
SEQUENCE = [ALL("p"), ALL("n"), ALL("p"), ALL("n")]


# Net names and the bench's codes

def test_net_names_follow_the_groups():
    assert len(edges.NET_NAMES) == 36
    assert edges.NET_NAMES[:4] == ["en_p0", "en_n0", "en_p_b0", "en_n_b0"]
    assert edges.NET_NAMES[-4:] == ["en_phb", "en_nhb", "en_p_bhb", "en_n_bhb"]
    assert net_name("n", "ha", "p") == "en_n_bha"


def test_bench_codes_reach_every_signed_code():
    codes = load_codes()
    assert tuple(codes.GROUPS) == GROUPS
    for value in range(-127, 128):
        for text in ([f"{value:+d}"] if value else ["+0", "-0"]):
            sides = {group: codes.destination(text, group) for group in GROUPS}
            on_p = sum(UNITS[g] for g, side in sides.items() if side == "p")
            on_n = sum(UNITS[g] for g, side in sides.items() if side == "n")
            assert on_p + on_n == 128
            assert on_p - on_n == value, text


def test_bench_codes_of_known_values():
    codes = load_codes()
    row = lambda text: [codes.destination(text, group) for group in GROUPS]  # noqa: E731
    assert row("+0") == RESET
    assert row("-0") == ["p", "p", "p", "p", "p", "p", "n", "p", "p"]
    # 90 = 1011010 in binary, bit k follows code bit k + 1
    assert row("+90") == ["p", "n", "p", "p", "n", "p", "p", "n", "n"]
    assert row("-90") == ["n", "p", "n", "n", "p", "n", "n", "p", "p"]
    assert row("+127") == ["p"] * 7 + ["p", "n"]
    assert row("-127") == ["n"] * 7 + ["p", "n"]


def test_bench_codes_move_every_group_both_ways():
    codes = load_codes()
    rows = [RESET] + [[codes.destination(c, g) for g in GROUPS] for c in codes.CODES]
    for position, group in enumerate(GROUPS):
        moves = {(a[position], b[position]) for a, b in zip(rows, rows[1:])}
        assert {("n", "p"), ("p", "n")} <= moves, group
    assert codes.CODES[2:10] == codes.FCW128


def test_bench_deck_holds_the_printed_sources(capsys):
    codes = load_codes()
    codes.main()
    deck = (ROOT / "benches" / "edges.sp").read_text()
    assert capsys.readouterr().out.strip() in deck
    # the transient ends more than half a period after the last clock edge
    stop = float(re.search(r"^tran \S+ (\S+)n", deck, re.M)[1])
    assert len(codes.CODES) + 0.5 < stop < len(codes.CODES) + 1


# Latch holds of the static benches

def hold_levels(text, code, sign):
    """{(group, flop, side): level} that benches/hold.inc pulls each slave latch side to."""
    # every .func becomes a lambda that finds the others by name in one shared scope
    scope = {"floor": math.floor, "__builtins__": {}}
    for name, arguments, body in re.findall(r"^\.func (\w+)\(([^)]*)\) \{(.*)\}$", text, re.M):
        scope[name] = eval(f"lambda {arguments}: {body.replace('^', '**')}", scope)
    scope.update(hold_code=code, hold_sign=sign)
    levels = {}
    pattern = r"^BH(\w+?)([pn])([AB]) (\S+) 0 I=\(v\(\4\) - v\(vddd\)\*\(\{(.*)\}\)\)/1k"
    for group, flop, side, _, expression in re.findall(pattern, text, re.M):
        levels[group, flop, side] = eval(expression, scope)
    return levels


def test_hold_pulls_every_latch_to_its_code():
    codes = load_codes()
    text = (ROOT / "benches" / "hold.inc").read_text()
    for code in range(128):
        for sign in (0, 1):
            levels = hold_levels(text, code, sign)
            assert len(levels) == 36
            label = f"{'-' if sign else '+'}{code}"
            for group in GROUPS:
                up = codes.destination(label, group) == "p"
                # a flop's sb side follows its q, sa the inverse
                assert levels[group, "p", "B"] == up, (label, group)
                assert levels[group, "n", "B"] == (not up), (label, group)
                assert levels[group, "p", "A"] == (not up)
                assert levels[group, "n", "A"] == up


def test_hold_reader_sees_a_swapped_latch():
    text = (ROOT / "benches" / "hold.inc").read_text()
    swapped = text.replace("BHhbpB", "BHhbXB").replace("BHhbnB", "BHhbpB").replace(
        "BHhbXB", "BHhbnB")
    good, bad = hold_levels(text, 0, 1), hold_levels(swapped, 0, 1)
    assert good["hb", "p", "B"] == 1 and bad["hb", "p", "B"] == 0


# Figures of known edges

def test_delays_and_overlap_of_known_edges():
    result = figures_of(SEQUENCE)
    for group in GROUPS:
        assert result[f"delay_rise_ps_{group}"] == pytest.approx(100, abs=0.01)
        assert result[f"delay_fall_ps_{group}"] == pytest.approx(150, abs=0.01)
        assert result[f"delay_fall_b_ps_{group}"] == pytest.approx(105, abs=0.01)
        assert result[f"delay_rise_b_ps_{group}"] == pytest.approx(155, abs=0.01)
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
    # Bit 6 is 3 ps late at edge 2 and half A 7 ps early at edge 4, and the other way round.
    for first, second in ((3e-12, -7e-12), (-7e-12, 3e-12)):
        result = figures_of(SEQUENCE, late={(2, "6"): first, (4, "ha"): second})
        assert result["skew_rise_ps"] == pytest.approx(7, abs=0.01)
        assert result["skew_fall_ps"] == pytest.approx(7, abs=0.01)
        assert result["skew_ps"] == pytest.approx(7, abs=0.01)
        assert result["delay_spread_ps"] == pytest.approx(7, abs=0.01)


def test_skew_of_one_direction():
    # Only bit 2's pmos nets at edge 3 are late, so both pmos groups of that edge spread.
    time, clock, nets = build_run(SEQUENCE)
    for name in ("en_p_b2", "en_n_b2"):
        nets[name] = np.interp(time - 4e-12, time, nets[name])
    result = edge_figures(time, clock, nets, np.full(time.shape, VDD), VDD, LEVEL_N, LEVEL_P)
    assert result["skew_rise_ps"] == pytest.approx(4, abs=0.05)
    assert result["skew_fall_ps"] == pytest.approx(4, abs=0.05)
    assert result["delay_rise_ps_2"] == pytest.approx(100, abs=0.01)


def test_skew_counts_only_groups_that_move_together():
    # Half A alone moves at edge 2, 20 ps later than every edge elsewhere.
    alone = ALL("p")
    alone[GROUPS.index("ha")] = "n"
    rows = [ALL("p"), alone, ALL("n"), ALL("p")]
    result = figures_of(rows, late={(2, "ha"): 20e-12})
    assert result["skew_ps"] == pytest.approx(0, abs=0.01)
    assert result["delay_spread_ps"] == pytest.approx(20, abs=0.01)


def test_overlap_takes_the_smallest_lead():
    for late_edge in (2, 3):
        result = figures_of(SEQUENCE, late={(late_edge, "4"): 10e-12})
        # A late group delays both of its edges, so its lead is unchanged.
        assert result["overlap_ps"] == pytest.approx(23.333, abs=0.01)
    time, clock, nets = build_run(SEQUENCE)
    on = nets[net_name("n", "5", "n")]
    nets[net_name("n", "5", "n")] = np.interp(time - 30e-12, time, on)
    result = edge_figures(time, clock, nets, np.full(time.shape, VDD), VDD, LEVEL_N,
                          LEVEL_P)
    assert result["overlap_ps"] == pytest.approx(23.333 - 30, abs=0.05)
    assert result["overlap_max_ps"] == pytest.approx(23.333 + 30, abs=0.05)


def test_droop_and_overshoot_after_the_first_edge():
    def supply(time):
        dip = -0.007 * np.exp(-((time - 3.3e-9) / 50e-12) ** 2)
        bump = 0.002 * np.exp(-((time - 2.6e-9) / 50e-12) ** 2)
        early = -0.05 * np.exp(-((time - 0.3e-9) / 50e-12) ** 2)
        return VDD + dip + bump + early
    result = figures_of(SEQUENCE, vddd=supply)
    assert result["droop_mv"] == pytest.approx(7, abs=0.01)
    assert result["overshoot_mv"] == pytest.approx(2, abs=0.01)


def test_bump_on_a_held_net():
    alone = ALL("p")
    alone[GROUPS.index("ha")] = "n"
    rows = [ALL("p"), alone, ALL("n"), ALL("p")]
    time, clock, nets = build_run(rows)
    # bit 1 holds at edge 2 while half A moves, and takes a 30 mV kick
    nets["en_p1"] = nets["en_p1"] - 0.03 * np.exp(-((time - 2.2e-9) / 30e-12) ** 2)
    result = edge_figures(time, clock, nets, np.full(time.shape, VDD), VDD, LEVEL_N, LEVEL_P,
                          codes=rows)
    assert result["hold_bump_mv"] == pytest.approx(30, abs=0.1)


def test_transition_longer_than_a_period_is_timed():
    # Every group moves at edges 3 and 5 and holds in between, and bit 6 also moves at edge 1.
    # Bit 6 is 1.3 ns late at edge 3, so its nets settle after edge 4.
    rows = [ALL("n"), ALL("n"), ALL("p"), ALL("p"), ALL("n"), ALL("n")]
    result = figures_of(rows, late={(3, "6"): 1.3e-9})
    assert result["skew_rise_ps"] == pytest.approx(1300, abs=0.01)
    assert result["skew_fall_ps"] == pytest.approx(1300, abs=0.01)
    assert result["delay_rise_ps_6"] == pytest.approx(100 + 1300 / 3, abs=0.01)
    assert result["delay_rise_ps_5"] == pytest.approx(100, abs=0.01)
    assert result["hold_bump_mv"] == pytest.approx(0, abs=1e-6)


def test_transition_past_the_next_move_fails():
    rows = [ALL("n"), ALL("n"), ALL("p"), ALL("p"), ALL("n"), ALL("n")]
    with pytest.raises(ValueError, match="group 6"):
        figures_of(rows, late={(3, "6"): 2.3e-9})


# Runs that must fail

def test_wrong_destination_fails():
    swapped = [ALL("n")] + SEQUENCE[1:]
    time, clock, nets = build_run(SEQUENCE)
    with pytest.raises(ValueError, match="the code asks for n"):
        edge_figures(time, clock, nets, np.full(time.shape, VDD), VDD, LEVEL_N, LEVEL_P,
                     codes=swapped)


def test_two_nets_on_fails():
    time, clock, nets = build_run(SEQUENCE)
    nets[net_name("p", "3", "n")] = np.full(time.shape, VDD)
    with pytest.raises(ValueError, match="group 3"):
        edge_figures(time, clock, nets, np.full(time.shape, VDD), VDD, LEVEL_N, LEVEL_P)


def test_branches_that_disagree_fail():
    time, clock, nets = build_run(SEQUENCE)
    nets["en_p_bhb"], nets["en_n_bhb"] = nets["en_n_bhb"], nets["en_p_bhb"]
    with pytest.raises(ValueError, match="group hb"):
        edge_figures(time, clock, nets, np.full(time.shape, VDD), VDD, LEVEL_N, LEVEL_P)


def test_group_that_never_moves_fails():
    rows = [ALL("p"), ALL("p")]
    with pytest.raises(ValueError, match="group 6 has no rise edge"):
        figures_of(rows)


@pytest.mark.parametrize("change, message", [
    (lambda run: run[2].pop("en_n_bhb"), "no waveform for en_n_bhb"),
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


def test_overlap_levels_stay_inside_the_swing():
    assert edges.overlap_levels(0.77, 0.41, 1.2) == pytest.approx((0.77, 0.41))
    assert edges.overlap_levels(1.079, 0.55, 1.08) == pytest.approx((0.972, 0.55))
    assert edges.overlap_levels(0.8, 0.05, 1.2) == pytest.approx((0.8, 0.12))
    with pytest.raises(ValueError):
        edges.overlap_levels(1.3, 0.4, 1.2)


# Steering edges of the error model

def test_steering_delays_are_the_gate_handovers():
    # nmos nets hand over at (100 + 150) / 2 ps, pmos nets 5 ps later. Bit 4 is 8 ps late at
    # edge 1 (out_n to out_p), so its turn-on towards out_p and turn-off from out_n, each the
    # mean over edges 1 and 3, are 4 ps late.
    result = figures_of(SEQUENCE, late={(1, "4"): 8e-12})
    delays = edges.steering_delays(result)
    assert delays.shape == (9, 2, 2)
    for i, group in enumerate(GROUPS):
        for output in range(2):
            for event in range(2):
                late = 4e-12 if (group, output, event) in (("4", 0, 0), ("4", 1, 1)) else 0.0
                assert delays[i, output, event] == pytest.approx(127.5e-12 + late, abs=1e-15)


def test_steering_delays_take_their_places():
    figures = {}
    for i, group in enumerate(GROUPS):
        for j, output in enumerate(OUTPUTS):
            for k, event in enumerate(edges.EVENTS):
                figures[f"steer_{output}_{event}_ps_{group}"] = 100 * i + 10 * j + k
    delays = edges.steering_delays(figures)
    assert delays[7, 1, 0] == pytest.approx(710e-12)
    assert delays[8, 0, 1] == pytest.approx(801e-12)
    assert delays[0, 1, 1] == pytest.approx(11e-12)


def test_steering_delays_need_every_event():
    time, clock, nets = build_run([ALL("p"), ALL("p")])
    with pytest.raises(ValueError, match="never turns"):
        edges.run_steering(time, clock, nets, VDD, (0.0, time[-1]))


def test_steering_of_any_run_matches_the_bench_figures():
    late = {(1, "4"): 8e-12, (3, "hb"): -6e-12}
    time, clock, nets = build_run(SEQUENCE, late=late)
    expected = edges.steering_delays(figures_of(SEQUENCE, late=late))
    found = edges.run_steering(time, clock, nets, VDD, (0.0, time[-1]))
    assert np.allclose(found, expected, atol=1e-15)
    assert found[8, 0, 0] == pytest.approx(124.5e-12, abs=1e-15)
    # a window that leaves out the late edge at clock edge 1 also leaves out group 4's first
    # turn-on towards out_p, so only edge 3 counts there
    later = edges.run_steering(time, clock, nets, VDD, (1.5e-9, time[-1]))
    assert later[4, 0, 0] == pytest.approx(127.5e-12, abs=1e-15)


def test_steering_of_a_run_without_every_event_fails():
    time, clock, nets = build_run(SEQUENCE)
    with pytest.raises(ValueError, match="never turns"):
        edges.run_steering(time, clock, nets, VDD, (1.5e-9, 3.5e-9))


# The bench's post script

def write_bench_run(directory, log="switch_level_n = 1.0\nswitch_level_p = 0.2\n", drop=None,
                    late=None):
    codes = load_codes()
    rows = [[codes.destination(code, group) for group in GROUPS] for code in codes.CODES]
    time, clock, nets = build_run(rows, late=late)
    columns = {"time": time, "v(clk)": clock, "v(vddd)": np.full(time.shape, VDD),
               "i(vddd)": np.full(time.shape, -2e-3)}
    columns.update({f"v({edges.NETS_IN}{name})": values for name, values in nets.items()})
    columns.pop(drop, None)
    np.savetxt(directory / "edges.txt", np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="", fmt="%.9e")
    (directory / "run.log").write_text(log)


def printed_figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_post_script_reads_the_run(tmp_path, monkeypatch, capsys):
    write_bench_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    edges.main()
    printed = printed_figures(capsys.readouterr().out)
    assert printed["overlap_ps"] == pytest.approx(23.333, abs=1e-3)
    assert printed["delay_rise_b_ps_hb"] == pytest.approx(155, abs=1e-3)
    assert printed["skew_ps"] == pytest.approx(0, abs=1e-3)
    assert printed["power_mw"] == pytest.approx(2.4, abs=1e-3)
    assert printed["model_hrr3_db"] > 50


def test_post_script_model_sees_a_late_group(tmp_path, monkeypatch, capsys):
    # bit 6 40 ps late at every edge where it moves
    codes = load_codes()
    late = {(edge, "6"): 40e-12 for edge in range(1, len(codes.CODES) + 1)}
    write_bench_run(tmp_path, late=late)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    edges.main()
    printed = printed_figures(capsys.readouterr().out)
    assert printed["skew_ps"] == pytest.approx(40, abs=1e-3)
    assert printed["steer_p_on_ps_6"] == pytest.approx(167.5, abs=1e-3)
    assert printed["model_hrr3_db"] < 45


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


@pytest.mark.parametrize("column", ["i(vddd)", "v(xmix.en_p_bha)"])
def test_post_script_without_a_column_fails(tmp_path, monkeypatch, column):
    write_bench_run(tmp_path, drop=column)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError, match=re.escape(f"edges.txt has no {column}")):
        edges.main()


def test_post_script_without_waveforms_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("switch_level_n = 1.0\nswitch_level_p = 0.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(FileNotFoundError):
        edges.main()

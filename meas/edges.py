"""Steering-edge timing, make before break and vddd droop of the slice-switch drivers."""

import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

from model import mixer_model

from . import conversion, ngspice_io

# steering groups, as net suffixes: bits 0 to 6, then halves A and B of the split unit
GROUPS = ("0", "1", "2", "3", "4", "5", "6", "ha", "hb")
OUTPUTS = ("p", "n")
BRANCHES = ("n", "p")
EVENTS = ("on", "off")

# The bench reaches the switch-gate nets inside the mixer instance
NETS_IN = "xmix."


def net_name(output, group, branch):
    """Switch-gate net of a group: en_p3 drives nmos switches, en_p_b3 pmos ones."""
    suffix = "_b" if branch == "p" else ""
    return f"en_{output}{suffix}{group}"


NET_NAMES = [net_name(x, g, b) for g in GROUPS for b in BRANCHES for x in OUTPUTS]


def crossings(time, values, level):
    """Every time values pass level, linearly interpolated, with +1 rising or -1 falling."""
    above = values >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    low, high = values[index] - level, values[index + 1] - level
    times = time[index] + (time[index + 1] - time[index]) * low / (low - high)
    return times, np.where(above[index + 1], 1, -1)


def _check_waveforms(time, waveforms):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be 1-D with at least two samples")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ValueError("time must be finite and increasing")
    checked = {}
    for name, values in waveforms.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise ValueError(f"{name} has shape {values.shape}, time has {time.shape}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} contains NaN or infinity")
        checked[name] = values
    return time, checked


def clock_edges(time, clock, vdd):
    """Rising vdd/2 crossings of the clock."""
    times, direction = crossings(time, clock, vdd / 2)
    edges = times[direction > 0]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising clock edges, at least two are needed")
    return edges


def destination_at(nets, time, moment, group, vdd):
    """Output that a group's nmos and pmos switch-gate nets select at moment."""
    chosen = {}
    for branch in BRANCHES:
        on = []
        for output in OUTPUTS:
            high = np.interp(moment, time, nets[net_name(output, group, branch)]) > vdd / 2
            if high == (branch == "n"):
                on.append(output)
        chosen[branch] = on
    if len(chosen["n"]) != 1 or chosen["n"] != chosen["p"]:
        raise ValueError(
            f"group {group} at {moment * 1e9:.3f} ns: nmos nets select {chosen['n']}, "
            f"pmos nets select {chosen['p']}")
    return chosen["n"][0]


def _window(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return time[inside], values[inside]


def _crossing(time, values, level, start, stop, rising, last):
    times, direction = crossings(*_window(time, values, start, stop), level)
    wanted = times[direction == (1 if rising else -1)]
    if wanted.size == 0:
        kind = "rising" if rising else "falling"
        raise ValueError(f"no {kind} crossing of {level:.4g} V between "
                         f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return wanted[-1] if last else wanted[0]


def _check_levels(level_n, level_p, vdd):
    for name, level in (("level_n", level_n), ("level_p", level_p)):
        if not 0 < level < vdd:
            raise ValueError(f"{name} of {level:.4g} V lies outside 0 to {vdd:.4g} V")


def overlap_levels(level_n, level_p, vdd, reach=0.9):
    """Switch levels at which overlap is timed, kept inside reach of the swing.

    At the slow corner the nmos switch's threshold above its source comes within a millivolt
    of vdd, and the switch already conducts in weak inversion below it, so a net that settles
    at vdd would never be seen to pass. Such a level is taken at reach of the swing instead.
    """
    _check_levels(level_n, level_p, vdd)
    return min(level_n, reach * vdd), max(level_p, (1 - reach) * vdd)


def _nets_with(nets, **others):
    missing = [name for name in NET_NAMES if name not in nets]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    waveforms = {name: nets[name] for name in NET_NAMES}
    waveforms.update(others)
    return waveforms


def edge_figures(time, clock, nets, vddd, vdd, level_n, level_p, codes=None):
    """Skew, overlap, delays and droop of one edges run.

    nets maps every switch-gate net name (en_p0 ... en_n_bhb) to its waveform. Delays and
    skew use the vdd/2 crossings. The overlap of a transition is the time from the on-going
    net passing the switch level to the off-going one passing it, level_n for the nmos nets
    and level_p for the pmos nets. codes, if given, is the output of every group after each
    clock edge ('p' or 'n'), in the order of GROUPS.
    """
    _check_levels(level_n, level_p, vdd)
    time, waveforms = _check_waveforms(time, _nets_with(nets, clock=clock, vddd=vddd))

    edges = clock_edges(time, waveforms["clock"], vdd)
    period = float(np.median(np.diff(edges)))
    stops = np.append(edges[1:], edges[-1] + period)
    if stops[-1] > time[-1]:
        if time[-1] - edges[-1] < period / 2:
            raise ValueError("the run ends less than half a period after its last clock edge")
        stops[-1] = time[-1]
    if codes is None:
        codes = [[destination_at(waveforms, time, stop, group, vdd) for group in GROUPS]
                 for stop in stops]
    elif len(codes) != len(edges):
        raise ValueError(f"{len(codes)} codes for {len(edges)} clock edges")

    moments, delays, steering, leads = {}, {}, {}, []
    bump = 0.0
    for position, group in enumerate(GROUPS):
        states = [destination_at(waveforms, time, edges[0], group, vdd)]
        states += [row[position] for row in codes]
        moves = [k for k in range(len(edges)) if states[k + 1] != states[k]]

        # A transition is read up to the group's next move, so one that takes longer than a
        # clock period is still timed. Between moves the output is checked at every clock
        # edge once the last transition has passed mid-swing.
        settled = -np.inf
        for k, (start, stop) in enumerate(zip(edges, stops)):
            if k in moves:
                following = [j for j in moves if j > k]
                end = edges[following[0]] if following else stops[-1]
                settled = _transition(waveforms, time, group, states[k], states[k + 1], start,
                                      end, k, vdd, level_n, level_p, moments, delays,
                                      steering, leads)
            elif start > settled:
                _expect(waveforms, time, group, states[k + 1], stop, k, vdd)
                bump = max(bump, _hold_bump(waveforms, time, group, states[k + 1], start, stop,
                                            vdd))

    if not leads:
        raise ValueError("no steering transition in the run")

    # skew: spread of like edges at one clock edge, over every group that moves there
    figures = {}
    for direction in ("rise", "fall"):
        spreads = [max(times) - min(times) for (_, _, kind), times in moments.items()
                   if kind == direction and len(times) > 1]
        figures[f"skew_{direction}_ps"] = 1e12 * max(spreads, default=0.0)
    figures["skew_ps"] = max(figures["skew_rise_ps"], figures["skew_fall_ps"])
    figures["overlap_ps"] = 1e12 * min(leads)
    figures["overlap_max_ps"] = 1e12 * max(leads)

    spread = 0.0
    for group in GROUPS:
        for branch in BRANCHES:
            for direction in ("rise", "fall"):
                found = delays.get((group, branch, direction))
                if not found:
                    raise ValueError(f"group {group} has no {direction} edge on its "
                                     f"{'pmos' if branch == 'p' else 'nmos'} nets")
                suffix = "_b" if branch == "p" else ""
                figures[f"delay_{direction}{suffix}_ps_{group}"] = 1e12 * float(np.mean(found))
                spread = max(spread, max(found) - min(found))
    figures["delay_spread_ps"] = 1e12 * spread

    figures.update(_steering_figures(steering))

    _, supply = _window(time, waveforms["vddd"], edges[0], stops[-1])
    figures["droop_mv"] = 1e3 * (vdd - float(supply.min()))
    figures["overshoot_mv"] = 1e3 * (float(supply.max()) - vdd)
    figures["hold_bump_mv"] = 1e3 * bump
    return figures


def _expect(waveforms, time, group, asked, moment, index, vdd):
    found = destination_at(waveforms, time, moment, group, vdd)
    if found != asked:
        raise ValueError(f"group {group} goes to {found} at clock edge {index + 1}, "
                         f"the code asks for {asked}")


def _hold_bump(waveforms, time, group, output, start, stop, vdd):
    """Largest departure of a holding group's nets from their rails between two clock edges."""
    bump = 0.0
    for net_output in OUTPUTS:
        for branch in BRANCHES:
            _, held = _window(time, waveforms[net_name(net_output, group, branch)], start, stop)
            high = (net_output == output) == (branch == "n")
            bump = max(bump, float(np.max(np.abs(held - (vdd if high else 0.0)))))
    return bump


def _transition(waveforms, time, group, before, after, start, end, index, vdd, level_n,
                level_p, moments, delays, steering, leads):
    """Times one group's move at one clock edge and returns its last mid-swing crossing."""
    _expect(waveforms, time, group, before, start, index - 1, vdd)
    _expect(waveforms, time, group, after, end, index, vdd)
    last = start
    for branch, level in (("n", level_n), ("p", level_p)):
        rising_on = branch == "n"
        on = waveforms[net_name(after, group, branch)]
        off = waveforms[net_name(before, group, branch)]
        on_mid = _crossing(time, on, vdd / 2, start, end, rising_on, True)
        off_mid = _crossing(time, off, vdd / 2, start, end, not rising_on, True)
        on_level = _crossing(time, on, level, start, end, rising_on, False)
        off_level = _crossing(time, off, level, start, end, not rising_on, True)
        leads.append(off_level - on_level)
        _record_handover(steering, group, before, after, (on_mid + off_mid) / 2 - start)
        for moment, rising in ((on_mid, rising_on), (off_mid, not rising_on)):
            direction = "rise" if rising else "fall"
            moments.setdefault((index, branch, direction), []).append(moment)
            delays.setdefault((group, branch, direction), []).append(moment - start)
        last = max(last, on_mid, off_mid)
    return last


def _record_handover(steering, group, before, after, handover):
    # The current moves when the two gates pass each other, near the mean of their mid-swing
    # crossings.
    steering.setdefault((group, after, "on"), []).append(handover)
    steering.setdefault((group, before, "off"), []).append(handover)


def _steering_figures(steering):
    """Steering edges of the error model, both branches and every transition averaged."""
    figures = {}
    for group in GROUPS:
        for output in OUTPUTS:
            for event in EVENTS:
                found = steering.get((group, output, event))
                if not found:
                    raise ValueError(f"group {group} never turns {event} towards out_{output}")
                figures[f"steer_{output}_{event}_ps_{group}"] = 1e12 * float(np.mean(found))
    return figures


def run_steering(time, clock, nets, vdd, window):
    """Steering delays [group, output, event] from the switch-gate nets of any run.

    Every clock edge inside window whose next edge is also inside counts, so the code stream
    need not be known. nets maps every net name (en_p0 ... en_n_bhb) to its waveform.
    """
    time, waveforms = _check_waveforms(time, _nets_with(nets, clock=clock))
    edges = clock_edges(time, waveforms["clock"], vdd)
    edges = edges[(edges >= window[0]) & (edges <= window[1])]

    steering = {}
    for start, stop in zip(edges[:-1], edges[1:]):
        for group in GROUPS:
            before = destination_at(waveforms, time, start, group, vdd)
            after = destination_at(waveforms, time, stop, group, vdd)
            if before == after:
                continue
            for branch in BRANCHES:
                rising_on = branch == "n"
                on_mid = _crossing(time, waveforms[net_name(after, group, branch)], vdd / 2,
                                   start, stop, rising_on, True)
                off_mid = _crossing(time, waveforms[net_name(before, group, branch)], vdd / 2,
                                    start, stop, not rising_on, True)
                _record_handover(steering, group, before, after, (on_mid + off_mid) / 2 - start)
    return steering_delays(_steering_figures(steering))


def steering_delays(figures):
    """The model's steering delays in seconds, indexed [group, output (p, n), event (on, off)]."""
    delays = np.empty((len(GROUPS), len(OUTPUTS), len(EVENTS)))
    for i, group in enumerate(GROUPS):
        for j, output in enumerate(OUTPUTS):
            for k, event in enumerate(EVENTS):
                delays[i, j, k] = 1e-12 * figures[f"steer_{output}_{event}_ps_{group}"]
    return delays


def _bench_codes(root):
    spec = importlib.util.spec_from_file_location("edges_codes",
                                                  root / "benches" / "edges_codes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if tuple(module.GROUPS) != GROUPS:
        raise ValueError(f"edges_codes.py names groups {module.GROUPS}, not {GROUPS}")
    return [[module.destination(code, group) for group in GROUPS] for code in module.CODES]


def run_figures(rundir, vdd, root):
    """Every figure of one edges run, from its log and edges.txt in rundir."""
    rundir = Path(rundir)
    levels = ngspice_io.read_figures(rundir / "run.log", ["switch_level_n", "switch_level_p"])
    level_n, level_p = overlap_levels(levels["switch_level_n"], levels["switch_level_p"], vdd)

    data = ngspice_io.read_wrdata(rundir / "edges.txt")
    wanted = ["v(clk)", "v(vddd)", "i(vddd)"] + [f"v({NETS_IN}{name})" for name in NET_NAMES]
    missing = [name for name in wanted if name not in data]
    if missing:
        raise ValueError(f"edges.txt has no {', '.join(missing)}")

    figures = edge_figures(data["time"], data["v(clk)"],
                           {name: data[f"v({NETS_IN}{name})"] for name in NET_NAMES},
                           data["v(vddd)"], vdd, level_n, level_p, codes=_bench_codes(root))

    # mean driver power over the FCW 128 period, clock edges 3 to 11
    edges = clock_edges(data["time"], data["v(clk)"], vdd)
    figures["power_mw"] = conversion.supply_power_mw(data["time"], vdd, data["i(vddd)"],
                                                     window=(edges[2], edges[10]))
    return figures


def main():
    root = Path(__file__).resolve().parents[1]
    rundir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = run_figures(rundir, vdd, root)

    # The error model with this run's steering edges and an exactly binary bank
    bank = mixer_model.Bank(weights=mixer_model.ideal_bank().weights,
                            delays=steering_delays(figures))
    figures["model_hrr3_db"] = mixer_model.hrr_db(bank, 128, 3)
    figures["model_hrr5_db"] = mixer_model.hrr_db(bank, 128, 5)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    sys.exit(main())

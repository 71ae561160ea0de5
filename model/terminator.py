"""Terminator, replica and reference figures from the EPIDOT block simulations."""

import argparse
import sys

import numpy as np

from model.tables import read_named


def read_table(path, columns):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    header, table = read_named(path)
    if len(header) != columns:
        raise ValueError(f"{path}: expected {columns} columns, header has {len(header)}")
    if len(table) < 2:
        raise ValueError(f"{path}: too few rows")
    return table


def leg_resistances(pad, pullup_current, pulldown_current, vdd):
    """Static leg resistances at every pad voltage: (VDDQ - V)/Iup and V/Idown."""
    with np.errstate(divide="ignore", invalid="ignore"):
        pullup = (vdd - pad) / pullup_current
        pulldown = pad / pulldown_current
    return pullup, pulldown


def worst_deviation_pct(pad, resistance, vdd, low=0.2, high=0.8):
    """Largest |R(V)/R(VDDQ/2) - 1| over low..high of VDDQ, in percent."""
    if pad[0] > low * vdd + 1e-9 or pad[-1] < high * vdd - 1e-9:
        raise ValueError("sweep does not cover the linearity window")
    centre = np.interp(vdd / 2, pad, resistance)
    window = (pad >= low * vdd - 1e-9) & (pad <= high * vdd + 1e-9)
    values = resistance[window]
    if not np.all(np.isfinite(values)) or not np.isfinite(centre) or centre <= 0:
        raise ValueError("leg resistance is not finite in the window")
    return float(np.max(np.abs(values / centre - 1.0)) * 100.0)


def thevenin_ohm(pad, pullup_current, pulldown_current, vdd):
    """Incremental resistance seen at the pad at VDDQ/2, from the slope of the pad current."""
    into_pad = pulldown_current - pullup_current
    slope = np.gradient(into_pad, pad)
    conductance = np.interp(vdd / 2, pad, slope)
    if not conductance > 0:
        raise ValueError("pad conductance at VDDQ/2 is not positive")
    return float(1.0 / conductance)


def dc_figures(table, vdd):
    pad, pullup_current, pulldown_current = table[:, 0], table[:, 1], table[:, 2]
    if np.any(np.diff(pad) <= 0):
        raise ValueError("pad sweep is not increasing")
    pullup, pulldown = leg_resistances(pad, pullup_current, pulldown_current, vdd)
    return {
        "term_ohm": thevenin_ohm(pad, pullup_current, pulldown_current, vdd),
        "pullup_ohm": float(np.interp(vdd / 2, pad, pullup)),
        "pulldown_ohm": float(np.interp(vdd / 2, pad, pulldown)),
        "pullup_dev_pct": worst_deviation_pct(pad, pullup, vdd),
        "pulldown_dev_pct": worst_deviation_pct(pad, pulldown, vdd),
    }


def return_loss_db(impedance, reference=50.0):
    """Return loss -20 log10 |(Z - Z0)/(Z + Z0)| at each frequency."""
    reflection = np.abs((impedance - reference) / (impedance + reference))
    with np.errstate(divide="ignore"):
        return -20.0 * np.log10(reflection)


def worst_return_loss(table, start, stop, reference=50.0):
    frequency = table[:, 0]
    band = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if not np.any(band) or frequency[band][0] > start * 1.01 or frequency[band][-1] < stop * 0.99:
        raise ValueError("sweep does not cover the band")
    impedance = table[band, 1] + 1j * table[band, 2]
    loss = return_loss_db(impedance, reference)
    worst = int(np.argmin(loss))
    return {"return_loss_db": float(loss[worst]), "return_loss_freq_mhz": float(frequency[band][worst] / 1e6)}


def worst_glitch(time, voltage, events, before, after):
    """Largest |v - v_before| within `after` of each event, v_before the mean over `before` ahead of it."""
    if len(events) == 0:
        raise ValueError("no update events")
    largest = None
    for event in events:
        if event - before < time[0] or event + after > time[-1]:
            raise ValueError(f"event at {event:g} s lies outside the simulation")
        ahead = (time >= event - before) & (time < event)
        window = (time >= event) & (time <= event + after)
        if np.count_nonzero(ahead) < 2 or np.count_nonzero(window) < 2:
            raise ValueError(f"too few points around the event at {event:g} s")
        baseline = np.mean(voltage[ahead])
        movement = float(np.max(np.abs(voltage[window] - baseline)))
        if largest is None or movement > largest[0]:
            largest = (movement, event)
    return largest


def settle_time(time, voltage, final, tolerance, until):
    """Time after which v stays within tolerance of final, up to `until`."""
    span = time <= until
    outside = np.nonzero(np.abs(voltage[span] - final) > tolerance)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last + 1 >= np.count_nonzero(span):
        raise ValueError("the signal never settles inside the tolerance")
    return float(time[last + 1])


def vref_figures(table, tolerance, final_start, final_stop, release, burst_start, burst_stop):
    time, vref, half = table[:, 0], table[:, 1], table[:, 2]
    quiet = (time >= final_start) & (time <= final_stop)
    burst = (time >= burst_start) & (time <= burst_stop)
    if np.count_nonzero(quiet) < 2 or np.count_nonzero(burst) < 2:
        raise ValueError("simulation does not cover the quiet and burst windows")
    final = float(np.mean(vref[quiet]))
    after_release = (time >= release) & (time < burst_start)
    offset = vref - half
    return {
        "vref_settle_ns": settle_time(time, vref, final, tolerance, burst_start) * 1e9,
        "vref_error_mv": (final - float(np.mean(half[quiet]))) * 1e3,
        "vref_kick_mv": float(np.max(np.abs(vref[after_release] - final))) * 1e3,
        "vref_ripple_mv": float(np.ptp(offset[burst])) * 1e3,
    }


def target_code(codes, resistance, target):
    """Fractional code where a leg that falls with code crosses the target resistance."""
    codes = np.asarray(codes, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if len(codes) < 2 or len(codes) != len(resistance) or not np.all(np.isfinite(resistance)):
        raise ValueError("code sweep is empty, uneven or not finite")
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(resistance) >= 0):
        raise ValueError("leg resistance must fall strictly with code")
    if not resistance[-1] <= target <= resistance[0]:
        raise ValueError(f"target {target:g} ohm lies outside {resistance[-1]:g}..{resistance[0]:g} ohm")
    conductance = 1.0 / resistance
    return float(np.interp(1.0 / target, conductance, codes))


def relative_spread_pct(values):
    """Standard deviation over the mean magnitude, in percent, of one group of samples."""
    values = np.abs(np.asarray(values, dtype=float))
    if values.size < 10 or not np.all(np.isfinite(values)) or np.any(values == 0):
        raise ValueError("need at least 10 finite, nonzero samples")
    return float(np.std(values, ddof=1) / np.mean(values) * 100.0)


def unit_spread(single, separate, merged, units):
    """Mismatch of one unit, of `units` separate units in parallel and of one instance of `units`.

    Each argument holds one current per sample. Separate units average their mismatch, so their
    spread is that of one unit over sqrt(units), and one merged instance must match it in mean and
    in spread.
    """
    if units < 2:
        raise ValueError("a group needs at least two units")
    sizes = {len(single), len(separate), len(merged)}
    if len(sizes) != 1:
        raise ValueError("every group needs the same number of samples")
    single_pct = relative_spread_pct(single)
    separate_pct = relative_spread_pct(separate)
    merged_pct = relative_spread_pct(merged)
    return {
        "unit_sigma_pct": single_pct,
        "separate_sigma_pct": separate_pct,
        "merged_sigma_pct": merged_pct,
        "expected_sigma_pct": single_pct / np.sqrt(units),
        "merged_to_separate_sigma": merged_pct / separate_pct,
        "merged_to_separate_mean": float(np.mean(np.abs(merged)) / np.mean(np.abs(separate))),
        "separate_to_unit_mean": float(np.mean(np.abs(separate)) / (units * np.mean(np.abs(single)))),
    }


def parse_events(text):
    events = [float(field) for field in text.split(",") if field.strip()]
    if not events:
        raise ValueError("no event times given")
    return events


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.terminator")
    commands = parser.add_subparsers(dest="command", required=True)
    dc = commands.add_parser("dc")
    dc.add_argument("data")
    dc.add_argument("vdd", type=float)
    loss = commands.add_parser("return_loss")
    loss.add_argument("data")
    loss.add_argument("start", type=float)
    loss.add_argument("stop", type=float)
    loss.add_argument("reference", type=float)
    glitch = commands.add_parser("glitch")
    glitch.add_argument("data")
    glitch.add_argument("events")
    glitch.add_argument("before", type=float)
    glitch.add_argument("after", type=float)
    sweep = commands.add_parser("sweep")
    sweep.add_argument("data")
    sweep.add_argument("target", type=float)
    spread = commands.add_parser("spread")
    spread.add_argument("data")
    spread.add_argument("units", type=int)
    vref = commands.add_parser("vref")
    vref.add_argument("data")
    for name in ("tolerance", "final_start", "final_stop", "release", "burst_start", "burst_stop"):
        vref.add_argument(name, type=float)
    arguments = parser.parse_args(argv)

    if arguments.command == "dc":
        figures = dc_figures(read_table(arguments.data, 3), arguments.vdd)
    elif arguments.command == "return_loss":
        table = read_table(arguments.data, 3)
        figures = worst_return_loss(table, arguments.start, arguments.stop, arguments.reference)
    elif arguments.command == "glitch":
        table = read_table(arguments.data, 2)
        movement, event = worst_glitch(table[:, 0], table[:, 1], parse_events(arguments.events),
                                       arguments.before, arguments.after)
        figures = {"glitch_mv": movement * 1e3, "glitch_at_ns": event * 1e9}
    elif arguments.command == "sweep":
        table = read_table(arguments.data, 3)
        figures = {
            "pullup_code": target_code(table[:, 0], table[:, 1], arguments.target),
            "pulldown_code": target_code(table[:, 0], table[:, 2], arguments.target),
        }
    elif arguments.command == "spread":
        table = read_table(arguments.data, 4)
        figures = unit_spread(table[:, 1], table[:, 2], table[:, 3], arguments.units)
    else:
        table = read_table(arguments.data, 4)
        figures = vref_figures(table, arguments.tolerance, arguments.final_start, arguments.final_stop,
                               arguments.release, arguments.burst_start, arguments.burst_stop)

    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Figures of the impedance controller's analog part, from ngspice data files."""

import sys

import numpy as np

from model.tables import read_named, read_rows


def read_columns(path):
    """Columns of an ngspice wrdata file with vector names, as a dict of name to array."""
    header, data = read_named(path)

    # wrdata repeats the scale before each vector and writes a complex vector as two columns
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name, []).append(data[:, index])
    return columns


def column(columns, name, part=0):
    if name not in columns or part >= len(columns[name]):
        raise ValueError(f"missing column {name}")
    return columns[name][part]


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and crossover frequency in Hz of a return ratio T(f).

    T is positive at DC for negative feedback. The first fall of |T| through 1 is used.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.size != loop_gain.size:
        raise ValueError("loop gain needs at least two points and one value per frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise ValueError("loop gain contains NaN or infinity")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if loop_gain[0].real <= 0:
        raise ValueError("loop gain is not positive at the lowest frequency, so the feedback is not negative")

    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls to 1")
    k = below[0]

    # interpolate in log frequency and log magnitude
    phase = np.unwrap(np.angle(loop_gain))
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    log_f = np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1]))
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180.0 + np.degrees(crossing_phase), float(np.exp(log_f))


def decisions(time, clock, up, vdd, slot):
    """Rising clock edges and the `up` level held just before the next slot.

    Returns the edge times and the decisions (0 or 1). A decision is read 90 % of a slot
    after its edge, where the logic samples it.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    up = np.asarray(up, dtype=float)
    if not (time.size == clock.size == up.size) or time.size < 2:
        raise ValueError("time, clock and up must have the same length")
    high = clock > vdd / 2
    edges = np.nonzero(~high[:-1] & high[1:])[0]
    if edges.size == 0:
        raise ValueError("no rising clock edge")
    edge_times = time[edges] + (vdd / 2 - clock[edges]) / (clock[edges + 1] - clock[edges]) * (
        time[edges + 1] - time[edges])
    read_times = edge_times + 0.9 * slot
    keep = read_times <= time[-1]
    edge_times, read_times = edge_times[keep], read_times[keep]
    levels = np.interp(read_times, time, up)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise ValueError("`up` is between the rails when it is read")
    return edge_times, (levels > vdd / 2).astype(int)


def trip_point(inputs, decided):
    """Trip point and hysteresis of one selection from a rising then falling ramp.

    inputs are the differential inputs (selected node minus vref) at each decision, and
    decided the decisions. The rising ramp must switch exactly once from 0 to 1 and the
    falling ramp once from 1 to 0. Each switch is placed midway between its two inputs.
    The ramp may carry kickback ripple well below its step, so only its ends are checked.
    """
    inputs = np.asarray(inputs, dtype=float)
    decided = np.asarray(decided, dtype=int)
    if inputs.size != decided.size or inputs.size < 4:
        raise ValueError("need at least four decisions, one input each")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("inputs contain NaN or infinity")
    peak = int(np.argmax(inputs))
    trips = []
    for part, rising in ((slice(0, peak + 1), True), (slice(peak, None), False)):
        x, d = inputs[part], decided[part]
        if x.size < 2 or (x[-1] > x[0]) != rising:
            raise ValueError("inputs are not a rising then falling ramp")
        changes = np.nonzero(np.diff(d))[0]
        if changes.size != 1:
            raise ValueError(f"{'rising' if rising else 'falling'} ramp switched {changes.size} times, expected once")
        k = changes[0]
        if d[k] != (0 if rising else 1):
            raise ValueError("decision has the wrong sign: up must rise with the selected node")
        trips.append(0.5 * (x[k] + x[k + 1]))
    rising_trip, falling_trip = trips
    return 0.5 * (rising_trip + falling_trip), rising_trip - falling_trip


def comparator_offset(columns, vdd, slot):
    """Offsets, hysteresis and worst decision delay for both selections of the comparator."""
    time = column(columns, "time")
    clock = column(columns, "v(clk)")
    select = column(columns, "v(sel)")
    up = column(columns, "v(up)")
    edges, decided = decisions(time, clock, up, vdd, slot)
    chosen = np.interp(edges, time, select) > vdd / 2

    # read the inputs 0.5 ns ahead of the edge, before the clock's own kickback reaches them
    before = edges - 0.5e-9
    differential = np.where(chosen, np.interp(before, time, column(columns, "v(vpu)")),
                            np.interp(before, time, column(columns, "v(vpd)"))) - np.interp(
                                before, time, column(columns, "v(vref)"))
    figures = {}
    for name, mask in (("pd", ~chosen), ("pu", chosen)):
        offset, hysteresis = trip_point(differential[mask], decided[mask])
        figures[f"offset_{name}_mv"] = 1e3 * offset
        figures[f"hysteresis_{name}_mv"] = 1e3 * hysteresis
    figures["delay_ns"] = 1e9 * decision_delay(time, up, edges, decided, vdd)
    return figures


def decision_delay(time, up, edges, decided, vdd):
    """Longest time from a clock edge to `up` crossing mid-rail, over the decisions that change it."""
    delays = []
    for k in np.nonzero(np.diff(decided))[0] + 1:
        window = (time >= edges[k]) & (time <= edges[k] + 0.9 * (edges[k] - edges[k - 1]))
        t, level = time[window], up[window] > vdd / 2
        flips = np.nonzero(level != level[0])[0] if t.size else []
        if len(flips) == 0:
            raise ValueError("no `up` transition after a changed decision")
        delays.append(t[flips[0]] - edges[k])
    if not delays:
        raise ValueError("no decision changed")
    return max(delays)


def copy_errors(zq_current, pd_current, pu_current):
    """Copy errors in percent of the pull-down feed and the pull-up sink against the zq current."""
    values = np.array([zq_current, pd_current, pu_current], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("currents must be positive and finite")
    pd_error = 100.0 * (pd_current / zq_current - 1.0)
    pu_error = 100.0 * (pu_current / zq_current - 1.0)
    return pd_error, pu_error


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    return float(values[np.argmax(np.abs(values))])


def crossing_code(codes, node, vref):
    """Fractional code where node - vref first changes sign, by linear interpolation."""
    codes = np.asarray(codes, dtype=float)
    difference = np.asarray(node, dtype=float) - np.asarray(vref, dtype=float)
    if codes.size < 2 or codes.size != difference.size or not np.all(np.isfinite(difference)):
        raise ValueError("need at least two codes with one finite voltage each")
    changes = np.nonzero(np.sign(difference[:-1]) != np.sign(difference[1:]))[0]
    if changes.size == 0:
        raise ValueError("the node never crosses vref")
    k = changes[0]
    return codes[k] + difference[k] / (difference[k] - difference[k + 1]) * (codes[k + 1] - codes[k])


def settle_time(time, enable, nodes, vdd, band):
    """Time from enable rising through mid-rail until every node stays within band of its last value."""
    time = np.asarray(time, dtype=float)
    enable = np.asarray(enable, dtype=float)
    if time.size < 2 or enable.size != time.size or not nodes:
        raise ValueError("need a time axis, the enable and at least one node")
    rising = np.nonzero((enable[:-1] <= vdd / 2) & (enable[1:] > vdd / 2))[0]
    if rising.size == 0:
        raise ValueError("enable never rises")
    start = time[rising[0] + 1]
    last_outside = start
    for node in nodes:
        node = np.asarray(node, dtype=float)
        if node.size != time.size or not np.all(np.isfinite(node)):
            raise ValueError("each node needs one finite value per time point")
        outside = np.nonzero(np.abs(node - node[-1]) > band)[0]
        if outside.size and outside[-1] + 1 >= time.size:
            raise ValueError("a node is still moving at the end of the run")
        if outside.size:
            last_outside = max(last_outside, time[outside[-1] + 1])

    # a node that settles only in the last tenth of the run may not have settled at all
    if last_outside > time[-1] - 0.1 * (time[-1] - start):
        raise ValueError("settling ends too close to the end of the run")
    return last_outside - start


def read_sweep(path):
    """Rows of a replica sweep table (code vpd vpu vref), comments skipped."""
    return read_rows(path, 4)


def main(arguments):
    if not arguments:
        raise SystemExit("usage: python3 -m model.pic margin|trip|copy|settle|cross FILE ...")
    command, rest = arguments[0], arguments[1:]
    if command == "margin" and len(rest) == 1:
        columns = read_columns(rest[0])
        names = [name for name in columns if name != "frequency"]
        if len(names) != 2 or any(len(columns[name]) != 2 for name in names):
            raise ValueError("margin needs the complex loop output and loop input, in that order")
        output = column(columns, names[0]) + 1j * column(columns, names[0], 1)
        loop_in = column(columns, names[1]) + 1j * column(columns, names[1], 1)
        margin, crossover = phase_margin(column(columns, "frequency"), -output / loop_in)
        figures = {"pm_deg": margin, "crossover_mhz": crossover / 1e6}
    elif command == "trip" and len(rest) == 3:
        figures = comparator_offset(read_columns(rest[0]), float(rest[1]), float(rest[2]) * 1e-9)
    elif command == "copy" and len(rest) == 1:
        columns = read_columns(rest[0])
        zq_current = column(columns, "i_zq")[0]
        pd_error, pu_error = copy_errors(zq_current, column(columns, "i_pd")[0], column(columns, "i_pu")[0])
        figures = {"copy_error_pd_pct": pd_error, "copy_error_pu_pct": pu_error,
                   "copy_error_pct": worst([pd_error, pu_error]), "zq_current_ma": 1e3 * zq_current}
    elif command == "settle" and len(rest) == 3:
        columns = read_columns(rest[0])
        nodes = [column(columns, name) for name in ("v(zq)", "v(vpd)", "v(vpu)")]
        figures = {"settle_ns": 1e9 * settle_time(column(columns, "time"), column(columns, "v(en)"), nodes,
                                                  float(rest[1]), float(rest[2]) * 1e-3)}
    elif command == "cross" and len(rest) == 1:
        table = read_sweep(rest[0])
        figures = {"pd_cross_code": crossing_code(table[:, 0], table[:, 1], table[:, 3]),
                   "pu_cross_code": crossing_code(table[:, 0], table[:, 2], table[:, 3])}
    else:
        raise SystemExit(f"unknown command or wrong arguments: {' '.join(arguments)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"model.pic: {error}", file=sys.stderr)
        sys.exit(1)

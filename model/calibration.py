"""Calibration model: replica sweep and comparator offsets to the decision tables that zq_cal reads."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from model.tables import read_named, read_rows

CODES = 32
START_CODE = 16
START_WAIT = 60
TIMEOUT = 480
SLOT = 4
COLUMNS = ("code", "vpd", "vpu", "vref")


def read_sweep(path):
    table = read_rows(path, 4, header=COLUMNS)
    rows = {}
    for values in table:
        code = values[0]
        if code != int(code) or not 0 <= code < CODES:
            raise ValueError(f"{path}: code {code:g} is not one of 0..{CODES - 1}")
        if int(code) in rows:
            raise ValueError(f"{path}: code {int(code)} appears twice")
        rows[int(code)] = values[1:]
    missing = sorted(set(range(CODES)) - set(rows))
    if missing:
        raise ValueError(f"{path}: no row for codes {missing}")
    table = np.array([rows[code] for code in range(CODES)])
    return table[:, 0], table[:, 1], table[:, 2]


def decisions(node, vref, offset):
    """Raw comparator output per code: 1 when the node is above vref by more than the offset."""
    if not math.isfinite(offset):
        raise ValueError(f"comparator offset {offset} is not finite")
    return (np.asarray(node) - np.asarray(vref) > offset).astype(int)


def pulldown_steps(decision):
    return np.where(decision == 1, 1, -1)


def pullup_steps(decision):
    return np.where(decision == 1, -1, 1)


def settle(steps, start=START_CODE, limit=(TIMEOUT - START_WAIT) // SLOT):
    """Runs one loop of the selector on a step table.

    Returns (held code, decisions until held, failed). A two-code dither holds its lower code, the one
    whose decision stepped up; a three-code dither holds its centre; an end code pushed out of range by
    two decisions in a row is held as a failure. A loop that never holds keeps the start code.
    """
    window = [start, start, start]
    count = start
    rail_hits = 0
    for decision in range(1, limit + 1):
        oldest, older, previous = window
        step = int(steps[count])
        out_of_range = (count == CODES - 1 and step > 0) or (count == 0 and step < 0)

        if oldest == previous and abs(older - oldest) == 1 and abs(count - oldest) == 1:
            held = min(oldest, older) if count == older else oldest
            return held, decision, False
        if out_of_range and rail_hits:
            return count, decision, True

        rail_hits = rail_hits + 1 if out_of_range else 0
        window = [older, previous, count]
        count = min(max(count + step, 0), CODES - 1)
    return start, None, True


def lock_cycles(pulldown_decisions, pullup_decisions, start_wait=START_WAIT):
    """Word clocks from reset release until both loops hold; pull-up decisions land half a frame later."""
    if pulldown_decisions is None or pullup_decisions is None:
        return None
    return start_wait + max(SLOT * pulldown_decisions, SLOT * pullup_decisions + SLOT // 2)


def crossing(margin):
    """Fractional code where a falling margin (volts above the comparator threshold) crosses zero."""
    margin = np.asarray(margin, dtype=float)
    for code in range(CODES - 1):
        if margin[code] > 0 >= margin[code + 1]:
            return code + margin[code] / (margin[code] - margin[code + 1])
    return None


def read_vref(path):
    """ngspice wrdata columns time, v(vref) and the half supply, with their names on the first line."""
    names, table = read_named(path)
    if len(names) < 3 or names[0] != "time":
        raise ValueError(f"{path}: expected a header of time, v(vref) and the half supply")
    if len(table) < 2:
        raise ValueError(f"{path}: too few rows")
    return table[:, 0], table[:, 1], table[:, 2]


def vref_ready(time, vref, half, tolerance, until):
    """Earliest time from which VREF stays within tolerance of the settled VDDQ/2 up to `until`."""
    span = time <= until
    if time[0] > 0 or time[-1] < until or np.count_nonzero(span) < 2:
        raise ValueError("the VREF waveform does not cover power-up to the release of the start-up path")
    target = np.interp(until, time, half)
    outside = np.flatnonzero(np.abs(vref[span] - target) > tolerance)
    if outside.size == 0:
        return float(time[0])
    if outside[-1] + 1 >= np.count_nonzero(span):
        raise ValueError(f"VREF is not within {tolerance * 1e3:g} mV of VDDQ/2 when the start-up path is released")
    return float(time[outside[-1] + 1])


def check_monotonic(steps, leg):
    rises = np.flatnonzero(np.diff(steps) > 0)
    if rises.size:
        raise ValueError(f"{leg} steps turn upwards again at code {rises[0] + 1}, so its sign or its sweep is wrong: "
                         + "".join("+" if step > 0 else "-" for step in steps))


def calibrate(vpd, vpu, vref, offset_pd, offset_pu):
    pd_decision = decisions(vpd, vref, offset_pd)
    pu_decision = decisions(vpu, vref, offset_pu)
    pd_steps = pulldown_steps(pd_decision)
    pu_steps = pullup_steps(pu_decision)
    check_monotonic(pd_steps, "pull-down")
    check_monotonic(pu_steps, "pull-up")

    pd_held, pd_count, pd_fail = settle(pd_steps)
    pu_held, pu_count, pu_fail = settle(pu_steps)

    # the pull-up margin rises with code, so it is negated to cross downwards
    return {
        "pd_decision": pd_decision,
        "pu_decision": pu_decision,
        "pd_held": pd_held,
        "pu_held": pu_held,
        "pd_fail": pd_fail,
        "pu_fail": pu_fail,
        "lock_cycles": lock_cycles(pd_count, pu_count),
        "pd_crossing": crossing(np.asarray(vpd) - vref - offset_pd),
        "pu_crossing": crossing(-(np.asarray(vpu) - vref - offset_pu)),
    }


def write_table(path, decision, source):
    lines = [f"// generated by model.calibration from {Path(source).name}"]
    lines += [str(int(bit)) for bit in decision]
    Path(path).write_text("\n".join(lines) + "\n")


def tables_command(args):
    vpd, vpu, vref = read_sweep(args.sweep)
    result = calibrate(vpd, vpu, vref, args.offset_pd, args.offset_pu)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    write_table(out / "pd_decisions.mem", result["pd_decision"], args.sweep)
    write_table(out / "pu_decisions.mem", result["pu_decision"], args.sweep)

    print(f"pd_held = {result['pd_held']}")
    print(f"pu_held = {result['pu_held']}")
    print(f"cal_fail = {int(result['pd_fail'] or result['pu_fail'])}")
    if result["lock_cycles"] is not None:
        print(f"lock_cycles = {result['lock_cycles']}")
    for leg in ("pd", "pu"):
        if result[f"{leg}_crossing"] is not None:
            print(f"{leg}_crossing = {result[leg + '_crossing']:.3f}")


def vref_command(args):
    time, vref, half = read_vref(args.data)
    print(f"vref_ready_ns = {vref_ready(time, vref, half, args.tolerance, args.until) * 1e9:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.calibration")
    commands = parser.add_subparsers(dest="command", required=True)
    tables = commands.add_parser("tables", help="decision tables and held codes from a replica sweep")
    tables.add_argument("sweep", help="replica sweep table: code vpd vpu vref, one row a code")
    tables.add_argument("--offset-pd", type=float, required=True, help="comparator offset on vpd (V)")
    tables.add_argument("--offset-pu", type=float, required=True, help="comparator offset on vpu (V)")
    tables.add_argument("--out", required=True, help="folder for pd_decisions.mem and pu_decisions.mem")
    tables.set_defaults(run=tables_command)
    start = commands.add_parser("vref", help="time at which VREF is ready after power-up")
    start.add_argument("data", help="wrdata file: time, v(vref), half supply")
    start.add_argument("--tolerance", type=float, required=True, help="allowed distance from VDDQ/2 (V)")
    start.add_argument("--until", type=float, required=True, help="release of the start-up path (s)")
    start.set_defaults(run=vref_command)
    args = parser.parse_args(argv)

    try:
        args.run(args)
    except (OSError, ValueError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Write-strobe path figures: delay-line sweep, gate check and divider check."""

import sys

import numpy as np

from model.tables import read_rows

COLUMNS = ("ck_rise", "ck_fall", "ckb_rise", "ckb_fall")


def load_table(path):
    table = read_rows(path, 1 + len(COLUMNS))
    if len(table) < 2:
        raise ValueError(f"{path}: fewer than two codes")
    codes = table[:, 0].astype(int)
    if np.any(np.diff(codes) <= 0):
        raise ValueError(f"{path}: codes do not increase")
    return codes, {name: table[:, 1 + index] for index, name in enumerate(COLUMNS)}


def _delays(delays):
    values = np.asarray(delays, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("need the delays of at least two codes")
    if not np.all(np.isfinite(values)):
        raise ValueError("delay that is not finite")
    return values


def delay_range(delays):
    values = _delays(delays)
    return values[-1] - values[0]


def worst_step(delays):
    return float(np.max(np.abs(np.diff(_delays(delays)))))


def monotonic(delays):
    return bool(np.all(np.diff(_delays(delays)) > 0.0))


def duty_error(rise_delays, fall_delays):
    # With a 50 % input, the high time moves by the fall delay minus the rise delay
    rise = _delays(rise_delays)
    fall = _delays(fall_delays)
    if rise.shape != fall.shape:
        raise ValueError("rise and fall delays differ in length")
    return float(np.max(np.abs(fall - rise)))


def choose_code(delays_per_code, target_delay):
    values = _delays(delays_per_code)
    if not np.isfinite(target_delay):
        raise ValueError("target delay is not finite")
    return int(np.argmin(np.abs(values - target_delay)))


def summary(path):
    codes, columns = load_table(path)
    ranges = [delay_range(columns[name]) for name in COLUMNS]
    return {
        "codes": len(codes),
        "range_ps": min(ranges),
        "worst_step_ps": max(worst_step(columns[name]) for name in COLUMNS),
        "monotonic": int(all(monotonic(columns[name]) for name in COLUMNS)),
        "duty_error_ps": max(duty_error(columns["ck_rise"], columns["ck_fall"]),
                             duty_error(columns["ckb_fall"], columns["ckb_rise"])),
        "skew_ps": max(float(np.max(np.abs(columns["ck_rise"] - columns["ckb_fall"]))),
                       float(np.max(np.abs(columns["ck_fall"] - columns["ckb_rise"])))),
        "delay_min_ps": float(min(np.min(columns[name]) for name in COLUMNS)),
        "delay_max_ps": float(max(np.max(columns[name]) for name in COLUMNS)),
    }


def load_waveforms(path, count):
    # wrdata writes a time column before every vector
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise ValueError(f"{path}: expected {2 * count} columns, got {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0.0):
        raise ValueError(f"{path}: time does not increase")
    return time, [data[:, 2 * index + 1] for index in range(count)]


def rising_edges(time, voltage, threshold, band=0.0):
    # An edge counts only once the signal has been below threshold - band since the last one,
    # so that ripple on a pad parked at the threshold is not taken for edges.
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    above = voltage > threshold
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    armed = voltage < threshold - band
    index = []
    last = -1
    for crossing in crossings:
        if band == 0.0 or np.any(armed[last + 1:crossing + 1]):
            index.append(crossing)
            last = crossing
    index = np.array(index, dtype=int)
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def gate(path, open_time, vref, vdd):
    time, (pad, ck, ck2, ck4) = load_waveforms(path, 4)
    half = vdd / 2.0
    pad_edges = rising_edges(time, pad, vref, band=0.1)
    ck_edges = rising_edges(time, ck, half)
    ck2_edges = rising_edges(time, ck2, half)
    ck4_edges = rising_edges(time, ck4, half)
    if not np.any(pad_edges < open_time):
        raise ValueError("the pad never toggled while the gate was closed")
    opened_ck = ck_edges[ck_edges > open_time]
    opened_ck2 = ck2_edges[ck2_edges > open_time]
    if opened_ck.size < 2 or opened_ck2.size < 1:
        raise ValueError("no gated clock edges after the gate opened")
    first = opened_ck[0]
    opened_ck4 = ck4_edges[ck4_edges > open_time]
    # the last pulses of the run may still be inside the delay line, so allow one edge either way
    divides = (abs(opened_ck2.size - opened_ck.size / 2.0) <= 1.0
               and abs(opened_ck4.size - opened_ck.size / 4.0) <= 1.0 and opened_ck4.size >= 1)
    return {
        "gated_pad_edges": int(np.sum(pad_edges < open_time)),
        "gated_ck_edges": int(np.sum(ck_edges < open_time)),
        "gated_ck2_edges": int(np.sum(ck2_edges < open_time)),
        "gated_ck4_edges": int(np.sum(ck4_edges < open_time)),
        "first_ck2_after_open": int(first < opened_ck2[0] < opened_ck[1]),
        "ck2_delay_ps": (opened_ck2[0] - first) * 1e12,
        "opened_ck_edges": int(opened_ck.size),
        "opened_ck2_edges": int(opened_ck2.size),
        "opened_ck4_edges": int(opened_ck4.size),
        "dividers_ok": int(divides),
    }


def divider(path, start, vdd):
    time, (clock, output) = load_waveforms(path, 2)
    half = vdd / 2.0
    clock_edges = rising_edges(time, clock, half)
    output_edges = rising_edges(time, output, half)
    clock_edges = clock_edges[clock_edges > start]
    output_edges = output_edges[output_edges > start]
    if clock_edges.size < 4:
        raise ValueError("fewer than four clock edges")
    # every output edge must follow its own second clock edge
    expected = (clock_edges.size + 1) // 2
    ok = abs(output_edges.size - expected) <= 1 and output_edges.size >= 2
    if ok:
        period = np.median(np.diff(output_edges))
        ok = abs(period - 2.0 * np.median(np.diff(clock_edges))) < 0.05 * period
    return {"divider_ok": int(ok), "clock_edges": int(clock_edges.size),
            "output_edges": int(output_edges.size)}


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m model.strobe summary TABLE | gate FILE OPEN VREF VDD | divider FILE START VDD")
    command = argv[1]
    if command == "summary" and len(argv) == 3:
        _print(summary(argv[2]))
    elif command == "gate" and len(argv) == 6:
        _print(gate(argv[2], float(argv[3]), float(argv[4]), float(argv[5])))
    elif command == "divider" and len(argv) == 5:
        _print(divider(argv[2], float(argv[3]), float(argv[4])))
    elif command == "choose" and len(argv) == 4:
        codes, columns = load_table(argv[2])
        print(f"code = {codes[choose_code(columns['ck_rise'], float(argv[3]))]}")
    else:
        raise SystemExit(f"unknown command or wrong arguments: {' '.join(argv[1:])}")


if __name__ == "__main__":
    main(sys.argv)

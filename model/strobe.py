"""Write-strobe path figures: delay table by superposition, sensitivity, sweep, gate and divider checks."""

import sys

import numpy as np

from model.tables import read_rows

COLUMNS = ("ck_rise", "ck_fall", "ckb_rise", "ckb_fall")
FIRST_COLUMNS = tuple(f"{name}_first" for name in COLUMNS)
BITS = 7
PERIOD_PS = 1250.0


def load_table(path):
    # Each row holds a code, the four delays of the second edges and the same four of the first edges, in ps
    names = COLUMNS + FIRST_COLUMNS
    table = read_rows(path, 1 + len(names))
    if len(table) < 2:
        raise ValueError(f"{path}: fewer than two codes")
    codes = table[:, 0].astype(int)
    if np.any(np.diff(codes) <= 0):
        raise ValueError(f"{path}: codes do not increase")
    return codes, {name: table[:, 1 + index] for index, name in enumerate(names)}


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


def slicer_duty_error(columns):
    # The rising slicer clocks on ck rising after the pad rises and the falling slicer on ckb
    # rising after it falls, so their sampling points part by the difference of the two.
    return duty_error(columns["ck_rise"], columns["ckb_rise"])


def pulse_width_error(columns):
    return max(duty_error(columns["ck_rise"], columns["ck_fall"]),
               duty_error(columns["ckb_fall"], columns["ckb_rise"]))


def pulse_error(columns):
    # A pulse swallowed or merged in the line moves every later edge by a strobe period,
    # so the first edge after the quiet start and the second edge disagree.
    return float(max(np.max(np.abs(columns[f"{name}_first"] - columns[name])) for name in COLUMNS))


def pin_skew(far_path, near_path):
    # Each slicer samples on its own clock's rising edge, so the skew between two receivers is
    # the larger difference of their ck_rise or ckb_rise delays over the codes, with its sign
    far_codes, far = load_table(far_path)
    near_codes, near = load_table(near_path)
    if not np.array_equal(far_codes, near_codes):
        raise ValueError(f"{far_path} and {near_path} hold different codes")
    differences = np.concatenate([_delays(far[name]) - _delays(near[name]) for name in ("ck_rise", "ckb_rise")])
    worst = differences[np.argmax(np.abs(differences))]
    return {"skew_ps": float(abs(worst)), "skew_signed_ps": float(worst)}


def choose_code(delays_per_code, target_delay):
    values = _delays(delays_per_code)
    if not np.isfinite(target_delay):
        raise ValueError("target delay is not finite")
    return int(np.argmin(np.abs(values - target_delay)))


def summary(path):
    # Range, steps and monotonicity are those of the sampling delay, as the lane and the
    # link use it, and edges_monotonic asks the same of each of the four edges.
    codes, columns = load_table(path)
    sampling = sampling_delay(columns)
    return {
        "codes": len(codes),
        "range_ps": delay_range(sampling),
        "worst_step_ps": worst_step(sampling),
        "monotonic": int(monotonic(sampling)),
        "edges_monotonic": int(all(monotonic(columns[name]) for name in COLUMNS)),
        "duty_error_ps": slicer_duty_error(columns),
        "pulse_width_error_ps": pulse_width_error(columns),
        "skew_ps": max(float(np.max(np.abs(columns["ck_rise"] - columns["ckb_fall"]))),
                       float(np.max(np.abs(columns["ck_fall"] - columns["ckb_rise"])))),
        "delay_min_ps": float(min(np.min(columns[name]) for name in COLUMNS)),
        "delay_max_ps": float(max(np.max(columns[name]) for name in COLUMNS)),
        "pulse_error_ps": pulse_error(columns),
        "pulses_ok": int(pulse_error(columns) < PERIOD_PS / 4.0),
    }


# Delay table by superposition

def sampling_delay(columns):
    # The rising slicer clocks on ck rising after the pad rises, the falling slicer on ckb
    # rising after the pad falls, and the strobe samples halfway between the two.
    return (np.asarray(columns["ck_rise"]) + np.asarray(columns["ckb_rise"])) / 2.0


def basis_codes(bits=BITS, fine_bits=0):
    codes = [0] + [1 << bit for bit in range(bits)]
    if fine_bits > 1:
        codes.append((1 << fine_bits) - 1)
    return sorted(codes)


def fine_delay(delay_of, fine_bits):
    """Delay added by the fine bits, as a function of the number of unit loads n.

    The fine bits switch 1, 2, 4, ... identical units onto one node, so the delay depends
    on n alone but bends as the node slows. F(n) = a1 n + a2 n^2 + ... is the polynomial
    through the origin and the measured unit counts 1, 2, 4, ... and 2^fine_bits - 1.
    """
    counts = [1 << bit for bit in range(fine_bits)]
    if fine_bits > 1:
        counts.append((1 << fine_bits) - 1)
    n = np.array(counts, dtype=float)
    measured = np.array([delay_of[count] - delay_of[0] for count in counts])
    powers = np.column_stack([n ** power for power in range(1, n.size + 1)])
    coefficients = np.linalg.solve(powers, measured)
    every = np.arange(1 << fine_bits, dtype=float)
    return np.column_stack([every ** power for power in range(1, n.size + 1)]) @ coefficients


def ladder_delay(delay_of, bits, fine_bits):
    """Delay added by the coarse code k = c >> fine_bits of a ladder of identical cells.

    Every cell adds the same step s, and leaving the first cell costs a little more or less
    than passing any other, so G(k) = s k + e [k > 0]. s and e are the least-squares fit to
    the single-bit codes of the coarse bits.
    """
    counts = np.array([1 << bit for bit in range(bits - fine_bits)], dtype=float)
    measured = np.array([delay_of[1 << bit] - delay_of[0] for bit in range(fine_bits, bits)])
    (step, first), *_ = np.linalg.lstsq(np.column_stack([counts, np.ones_like(counts)]), measured, rcond=None)
    every = np.arange(1 << (bits - fine_bits), dtype=float)
    return step * every + first * (every > 0)


def superpose(delay_of, bits=BITS, fine_bits=0):
    """d(c) = d(0) + F(c mod 2^fine_bits) + G(c >> fine_bits).

    With fine_bits = 0 every bit is superposed, d(c) = d(0) + sum over the set bits k of
    (d(2^k) - d(0)). Otherwise F is fine_delay and G is ladder_delay.
    """
    missing = [code for code in basis_codes(bits, fine_bits) if code not in delay_of]
    if missing:
        raise ValueError(f"no delay for basis codes {missing}")
    codes = np.arange(1 << bits)
    if fine_bits == 0:
        steps = np.array([delay_of[1 << bit] - delay_of[0] for bit in range(bits)])
        return delay_of[0] + (((codes[:, None] >> np.arange(bits)) & 1) @ steps)
    fine = fine_delay(delay_of, fine_bits)[codes & ((1 << fine_bits) - 1)]
    return delay_of[0] + fine + ladder_delay(delay_of, bits, fine_bits)[codes >> fine_bits]


def prediction_error(predicted, delay_of, codes):
    codes = list(codes)
    if not codes:
        raise ValueError("no direct code to check the prediction against")
    return max(abs(predicted[code] - delay_of[code]) for code in codes)


def delay_table(path, bits=BITS, fine_bits=0):
    """Predicted sampling delay of every code from a table of measured codes, and its figures.

    The table's delays are in ps. Codes outside the basis of superpose are the direct
    check codes.
    """
    codes, columns = load_table(path)
    if codes[0] < 0 or codes[-1] >= 1 << bits:
        raise ValueError(f"{path}: code outside 0 to {(1 << bits) - 1}")
    delay_of = dict(zip(codes.tolist(), sampling_delay(columns).tolist()))
    predicted = superpose(delay_of, bits, fine_bits)
    checks = [code for code in codes.tolist() if code not in basis_codes(bits, fine_bits)]
    figures = {
        "intrinsic_ps": delay_of[0],
        "range_ps": delay_range(predicted),
        "worst_step_ps": worst_step(predicted),
        "monotonic": int(monotonic(predicted)),
        "prediction_error_ps": prediction_error(predicted, delay_of, checks),
        "duty_error_ps": slicer_duty_error(columns),
        "pulse_width_error_ps": pulse_width_error(columns),
        "check_codes": len(checks),
        "pulse_error_ps": pulse_error(columns),
        "pulses_ok": int(pulse_error(columns) < PERIOD_PS / 4.0),
    }
    return predicted, figures


def write_delay_table(path, predicted, source):
    with open(path, "w") as handle:
        handle.write(f"# generated by model.strobe table from {source}: predicted sampling delay per code\n")
        for code, delay in enumerate(predicted):
            handle.write(f"{code} {delay * 1e-12:.6e}\n")


def load_delay_table(path, bits=BITS):
    table = read_rows(path, 2)
    codes = table[:, 0]
    if codes.size != 1 << bits or np.any(codes != np.arange(1 << bits)):
        raise ValueError(f"{path}: expected codes 0 to {(1 << bits) - 1} in order")
    return table[:, 1] * 1e12


def compare(predicted_path, sweep_path, bits=BITS):
    """Worst difference between a predicted table and a sweep of direct codes, in ps."""
    predicted = load_delay_table(predicted_path, bits)
    codes, columns = load_table(sweep_path)
    if codes[0] < 0 or codes[-1] >= 1 << bits:
        raise ValueError(f"{sweep_path}: code outside 0 to {(1 << bits) - 1}")
    direct = sampling_delay(columns)
    difference = predicted[codes] - direct
    worst = int(np.argmax(np.abs(difference)))
    return {"sweep_prediction_error_ps": float(abs(difference[worst])),
            "sweep_prediction_worst_code": int(codes[worst]),
            "sweep_compared_codes": int(codes.size)}


# Supply and temperature sensitivity

# A forward-biased kit diode at fixed current falls by about 1.8 mV per degree. The
# window is wide enough for every corner and far from zero, so it shows that the deck's
# temperature moved, and in the right direction.
THERMOMETER_MV_PER_C = (-2.4, -1.2)

# VDDQ range
SUPPLY_LOW = 1.71
SUPPLY_HIGH = 1.89


def supply_limit(vdd, low=SUPPLY_LOW, high=SUPPLY_HIGH):
    """The supply limit farther from vdd, the lower one when both are as far.

    The path's delay bends upwards as the supply falls, so a step down departs more from a
    straight line than a step up of the same size.
    """
    if not (np.isfinite(vdd) and low <= vdd <= high):
        raise ValueError(f"supply {vdd} V is outside {low} to {high} V")
    return low if vdd - low >= high - vdd - 1e-9 else high


def sensitivity(path, vdd, temperature, limit=None):
    """ps per mV of VDDQ and ps per degree from rows of supply_v temp_c ck_rise_ps ckb_rise_ps thermometer_v.

    With limit, one more row at that supply and the corner's temperature gives the direct
    delay change there, beside the linear one.
    """
    rows = read_rows(path, 5)
    supply, temp, thermometer = rows[:, 0], rows[:, 1], rows[:, 4]
    delay = sampling_delay({"ck_rise": rows[:, 2], "ckb_rise": rows[:, 3]})
    at_limit = np.zeros(supply.size, dtype=bool) if limit is None else np.isclose(supply, limit)
    if limit is not None and (np.isclose(limit, vdd) or np.count_nonzero(at_limit & np.isclose(temp, temperature)) != 1
                              or np.count_nonzero(at_limit) != 1):
        raise ValueError(f"{path}: need one row at the supply limit {limit} V and {temperature} C")
    at_temperature = np.isclose(temp, temperature) & ~np.isclose(supply, vdd) & ~at_limit
    at_supply = np.isclose(supply, vdd)
    if np.count_nonzero(at_temperature) != 2 or np.count_nonzero(at_supply) != 2:
        raise ValueError(f"{path}: need two supplies at {temperature} C and two temperatures at {vdd} V")
    if not np.any(at_supply & np.isclose(temp, temperature)):
        raise ValueError(f"{path}: no row at the corner's own supply and temperature")

    low, high = sorted(np.nonzero(at_temperature)[0], key=lambda row: supply[row])
    ps_per_mv = (delay[high] - delay[low]) / ((supply[high] - supply[low]) * 1e3)
    cold, hot = sorted(np.nonzero(at_supply)[0], key=lambda row: temp[row])
    if temp[hot] - temp[cold] <= 0.0:
        raise ValueError(f"{path}: the two temperatures are equal")
    ps_per_c = (delay[hot] - delay[cold]) / (temp[hot] - temp[cold])
    mv_per_c = (thermometer[hot] - thermometer[cold]) * 1e3 / (temp[hot] - temp[cold])
    if not THERMOMETER_MV_PER_C[0] <= mv_per_c <= THERMOMETER_MV_PER_C[1]:
        raise ValueError(f"{path}: the thermometer moved {mv_per_c:.3f} mV per degree, "
                         "so the deck's temperature did not move as asked")
    nominal = int(np.nonzero(at_supply & np.isclose(temp, temperature))[0][0])
    figures = {"ps_per_mv": float(ps_per_mv), "ps_per_c": float(ps_per_c),
               "delay_ps": float(delay[nominal]), "split_ps": float(rows[nominal, 2] - delay[nominal]),
               "thermometer_mv_per_c": float(mv_per_c)}
    if limit is not None:
        step_mv = (limit - vdd) * 1e3
        figures.update(limit_v=float(limit), limit_mv=float(step_mv),
                       limit_shift_ps=float(delay[int(np.nonzero(at_limit)[0][0])] - delay[nominal]),
                       limit_linear_ps=float(ps_per_mv * step_mv))
    return figures


def direct(path):
    """Sampling delay (ps) of one code's direct run and the rising slicer's clock less it, from a
    single row of supply_v temp_c ck_rise_ps ckb_rise_ps thermometer_v."""
    rows = read_rows(path, 5)
    if rows.shape[0] != 1:
        raise ValueError(f"{path}: need one row, got {rows.shape[0]}")
    delay = float(sampling_delay({"ck_rise": rows[:, 2], "ckb_rise": rows[:, 3]})[0])
    return {"delay_ps": delay, "split_ps": float(rows[0, 2] - delay)}


def check_code(predicted, code, direct, table_error):
    """Predicted and direct sampling delay (ps) of one code, the size of their difference, and the
    prediction error with this code among the table's own check codes, whose worst is table_error."""
    if not 0 <= code < len(predicted):
        raise ValueError(f"code {code} is not in the table")
    if not np.isfinite(direct) or direct <= 0.0:
        raise ValueError(f"direct delay {direct} ps is not a delay")
    if not np.isfinite(table_error) or table_error < 0.0:
        raise ValueError(f"prediction error {table_error} ps is not a size")
    error = float(abs(predicted[code] - direct))
    return {"predicted_ps": float(predicted[code]), "direct_ps": float(direct), "code_error_ps": error,
            "prediction_error_ps": max(error, float(table_error))}


def temperature_step(temperature, step=40.0, low=0.0, high=110.0):
    """The step inside the temperature range that starts or ends at the corner's temperature."""
    if not low <= temperature <= high:
        raise ValueError(f"temperature {temperature} C is outside {low} to {high} C")
    if temperature + step <= high:
        return temperature, temperature + step
    if temperature - step >= low:
        return temperature - step, temperature
    raise ValueError(f"no {step} C step inside {low} to {high} C")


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


USAGE = ("usage: python3 -m model.strobe summary TABLE | table MEASURED OUT [FINE_BITS] | compare PREDICTED SWEEP"
         " | nearest PREDICTED DELAY_S | check PREDICTED CODE DELAY_PS TABLE_ERROR_PS | sensitivity ROWS VDD TEMP [LIMIT] | direct ROWS"
         " | step TEMP | limit VDD | gate FILE OPEN VREF VDD | divider FILE START VDD | skew FAR NEAR")


def main(argv):
    if len(argv) < 2:
        raise SystemExit(USAGE)
    command = argv[1]
    if command == "summary" and len(argv) == 3:
        _print(summary(argv[2]))
    elif command == "table" and len(argv) in (4, 5):
        predicted, figures = delay_table(argv[2], fine_bits=int(argv[4]) if len(argv) == 5 else 0)
        write_delay_table(argv[3], predicted, argv[2].rsplit("/", 1)[-1])
        _print(figures)
    elif command == "compare" and len(argv) == 4:
        _print(compare(argv[2], argv[3]))
    elif command == "nearest" and len(argv) == 4:
        print(f"code = {choose_code(load_delay_table(argv[2]), float(argv[3]) * 1e12)}")
    elif command == "check" and len(argv) == 6:
        _print(check_code(load_delay_table(argv[2]), int(argv[3]), float(argv[4]), float(argv[5])))
    elif command == "sensitivity" and len(argv) in (5, 6):
        limit = float(argv[5]) if len(argv) == 6 else None
        _print(sensitivity(argv[2], float(argv[3]), float(argv[4]), limit))
    elif command == "direct" and len(argv) == 3:
        _print(direct(argv[2]))
    elif command == "step" and len(argv) == 3:
        low, high = temperature_step(float(argv[2]))
        _print({"temp_low": low, "temp_high": high})
    elif command == "limit" and len(argv) == 3:
        _print({"limit_v": supply_limit(float(argv[2]))})
    elif command == "gate" and len(argv) == 6:
        _print(gate(argv[2], float(argv[3]), float(argv[4]), float(argv[5])))
    elif command == "divider" and len(argv) == 5:
        _print(divider(argv[2], float(argv[3]), float(argv[4])))
    elif command == "skew" and len(argv) == 4:
        _print(pin_skew(argv[2], argv[3]))
    elif command == "choose" and len(argv) == 4:
        codes, columns = load_table(argv[2])
        print(f"code = {codes[choose_code(columns['ck_rise'], float(argv[3]))]}")
    else:
        raise SystemExit(f"unknown command or wrong arguments: {' '.join(argv[1:])}")


if __name__ == "__main__":
    main(sys.argv)

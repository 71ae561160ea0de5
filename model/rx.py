"""Write-data receiver figures from bench waveforms: slicer, data path and bias wake-up."""

import argparse
import sys

import numpy as np

from model.tables import read_named, read_rows

# A decision is read this far into the strobe period after its clock edge, where the
# set-reset latch holds it.
HOLD_FRACTION = 0.6


class RxError(ValueError):
    pass


# Waveforms

def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        names, table = read_named(path)
    except OSError as problem:
        raise RxError(f"cannot read waveforms: {problem}") from None
    waves = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RxError(f"{path}: time does not rise")
    waves["time"] = table[:, 0]
    return waves


def column(waves, name):
    if name not in waves:
        raise RxError(f"no waveform named {name}")
    return waves[name]


def crossings(time, value, level, direction):
    """Times where value crosses level upwards (direction 1) or downwards (-1), interpolated."""
    above = value > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    change = change[above[change + 1]] if direction > 0 else change[~above[change + 1]]
    v0, v1 = value[change], value[change + 1]
    return time[change] + (level - v0) / (v1 - v0) * (time[change + 1] - time[change])


def at(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise RxError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, value)


def decisions(time, clock, q, vdd, period, start=None, stop=None):
    """Rising edges of a slicer's clock and the decision that each one latched (1 for q high)."""
    edges = crossings(time, clock, vdd / 2, 1)
    edges = edges[edges + HOLD_FRACTION * period <= time[-1]]
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    bits = at(time, q, edges + HOLD_FRACTION * period) > vdd / 2
    return edges, bits.astype(int)


# Resolution

def resolve_delays(time, clock, q, x, vdd, period, skip=1):
    """Clock edge to q crossing of every decision after the first `skip` edges.

    The input alternates in sign, so every decision must move q, and in the direction of
    the input at the clock edge, within half a strobe period. Edges closer than that to the
    end of the record are left out.
    """
    edges = crossings(time, clock, vdd / 2, 1)
    edges = edges[edges + period / 2 <= time[-1]]
    if edges.size < skip + 2:
        raise RxError(f"only {edges.size} clock edges, {skip + 2} needed")
    rises = crossings(time, q, vdd / 2, 1)
    falls = crossings(time, q, vdd / 2, -1)
    signs = at(time, x, edges)
    delays = []
    for index in range(skip, edges.size):
        edge = edges[index]
        limit = edge + period / 2
        wanted = rises if signs[index] > 0 else falls
        found = wanted[(wanted > edge) & (wanted < limit)]
        if found.size != 1:
            raise RxError(f"decision at {edge:.4g} s did not follow the input "
                          f"({'+' if signs[index] > 0 else '-'}) once")
        delays.append(found[0] - edge)
    return np.array(delays)


# Load charge

def edge_charges(time, current, edges, window):
    """Charge of current over edge +- window for each edge, by the trapezoidal rule."""
    charges = []
    for edge in edges:
        start, stop = edge - window, edge + window
        if start < time[0] or stop > time[-1]:
            continue
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        i = np.concatenate((at(time, current, [start]), current[inside], at(time, current, [stop])))
        charges.append(np.trapezoid(i, t))
    if not charges:
        raise RxError("no whole edge inside the record")
    return np.array(charges)


def equivalent_capacitance(time, current, net, vdd, window):
    """Capacitance that draws, on each edge of net, the mean charge that the metered load drew."""
    rising = edge_charges(time, current, crossings(time, net, vdd / 2, 1), window)
    falling = edge_charges(time, current, crossings(time, net, vdd / 2, -1), window)
    if np.mean(rising) <= 0 or np.mean(falling) >= 0:
        raise RxError("load charge has the wrong sign for its edges")
    return (np.mean(rising) - np.mean(falling)) / (2 * vdd)


# Clock edges

def clock_figures(time, source, clock, vdd, inverted):
    """Mean delay from the bench edge to the clock's rising edge, and its 20-80 % rise time."""
    sources = crossings(time, source, vdd / 2, -1 if inverted else 1)
    edges = crossings(time, clock, vdd / 2, 1)
    delays = []
    for edge in edges:
        before = sources[sources < edge]
        if before.size:
            delays.append(edge - before[-1])
    low = crossings(time, clock, 0.2 * vdd, 1)
    high = crossings(time, clock, 0.8 * vdd, 1)
    rises = []
    for edge in edges:
        below = low[low <= edge]
        above = high[high >= edge]
        if below.size and above.size:
            rises.append(above[0] - below[-1])
    if not delays or not rises:
        raise RxError("no clock edge with a bench edge before it")
    return float(np.mean(delays)), float(np.mean(rises))


def unit_clocks(waves, unit, vdd):
    time = waves["time"]
    source = column(waves, "v(clock)")
    ck = clock_figures(time, source, column(waves, f"v(ck{unit})"), vdd, False)
    ckb = clock_figures(time, source, column(waves, f"v(ckb{unit})"), vdd, True)
    return {"ck_delay": ck[0], "ck_rise": ck[1], "ckb_delay": ckb[0], "ckb_rise": ckb[1]}


def clock_mismatch(reference, clocks):
    """Worst difference, in seconds, of any unit's edge figures from the reference unit's."""
    return max(abs(unit[key] - reference[key]) for unit in clocks for key in reference)


# Aperture

FAMILIES = ("late", "early")
SLICERS = ("rise", "fall")


def flip_offset(offsets, bits, family):
    """Offset at which the decision flips, midway between the two trials either side.

    In family "late" the large step arrives after the offset, so early steps win (1) and late
    ones lose (0). In family "early" it leaves at the offset, so late offsets win.
    """
    order = np.argsort(offsets)
    offsets = np.asarray(offsets, dtype=float)[order]
    bits = np.asarray(bits, dtype=int)[order]
    if family not in FAMILIES:
        raise RxError(f"unknown family {family}")
    if family == "late":
        bits = 1 - bits
    changes = np.nonzero(bits[1:] != bits[:-1])[0]
    if changes.size != 1 or bits[0] != 0:
        pattern = "".join(str(bit) for bit in bits)
        raise RxError(f"family {family}: decisions do not flip once across the offsets ({pattern})")
    index = changes[0]
    return (offsets[index] + offsets[index + 1]) / 2


def aperture_window(flips):
    """Window of each slicer from its "early" flip to its "late" flip; the wider one is the worst.

    The window starts at the latest offset from the clock edge at which a leaving step still
    wins the decision and ends at the latest offset at which an arriving one still wins it.
    """
    result = {}
    for slicer in SLICERS:
        start, end = flips[(slicer, "early")], flips[(slicer, "late")]
        if end <= start:
            raise RxError(f"{slicer} slicer: window ends at {end:.3g} before it starts at {start:.3g}")
        result[slicer] = (start, end)
    worst = max(SLICERS, key=lambda slicer: result[slicer][1] - result[slicer][0])
    return result, worst


def read_trials(path):
    table = read_rows(path, 5)
    trials = []
    for unit, slicer, slot, family, step in table:
        if slicer not in (0, 1) or family not in (0, 1) or unit < 0 or slot < 0:
            raise RxError(f"{path}: trial {unit:g} {slicer:g} {slot:g} {family:g} is not understood")
        trials.append((int(unit), SLICERS[int(slicer)], int(slot), FAMILIES[int(family)], step))
    return trials


def trial_flips(waves, trials, vdd, period, pooled=False):
    """Flip offset of each slicer and family, or of each family over both slicers when pooled."""
    time = waves["time"]
    groups = {}
    for unit, slicer, slot, family, step in trials:
        clock = column(waves, f"v(ck{unit})" if slicer == "rise" else f"v(ckb{unit})")
        edges, bits = decisions(time, clock, column(waves, f"v(q_{slicer}{unit})"), vdd, period)
        if slot >= edges.size:
            raise RxError(f"unit {unit} {slicer} slicer has no clock edge {slot}")
        offsets, decided = groups.setdefault(("both" if pooled else slicer, family), ([], []))
        offsets.append(step - edges[slot])
        decided.append(bits[slot])
    wanted = [(slicer, family) for slicer in (("both",) if pooled else SLICERS) for family in FAMILIES]
    missing = [key for key in wanted if key not in groups]
    if missing:
        raise RxError(f"no trials for {missing}")
    return {key: flip_offset(offsets, bits, key[1]) for key, (offsets, bits) in groups.items()}


# Offset

def ramp_trips(x, bits):
    """Input midway between the last decision of one sign and the first of the other, for a ramp
    that only rises (returns the trip at which decisions turn to 1) or only falls (turn to 0)."""
    x = np.asarray(x, dtype=float)
    bits = np.asarray(bits, dtype=int)
    rising = x[-1] > x[0]
    expected = bits if rising else 1 - bits
    changes = np.nonzero(expected[1:] != expected[:-1])[0]
    if changes.size != 1 or expected[0] != 0:
        pattern = "".join(str(bit) for bit in bits)
        raise RxError(f"decisions do not flip once along the ramp ({pattern})")
    index = changes[0]
    return (x[index] + x[index + 1]) / 2


def slicer_trip(time, x, clock, q, vdd, period, start, stop):
    """Trip point of one slicer, in volts, on a ramp that runs from start to stop."""
    edges, bits = decisions(time, clock, q, vdd, period, start, stop)
    if edges.size < 2:
        raise RxError("too few decisions on the ramp")
    return ramp_trips(at(time, x, edges), bits)


def offset_statistics(offsets_mv):
    values = np.asarray(offsets_mv, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise RxError("need at least three mismatch samples")
    if not np.all(np.isfinite(values)):
        raise RxError("offset that is not finite")
    # sample standard deviation, since the samples are few
    return float(np.mean(values)), float(np.std(values, ddof=1))


def sample_numbers(waves):
    """Numbers of the receiver samples in an offset record, from their rising-edge decisions."""
    samples = sorted(int(name[len("v(q_rise"):-1]) for name in waves
                     if name.startswith("v(q_rise") and name[len("v(q_rise"):-1].isdigit())
    if not samples:
        raise RxError("no slicer decisions in the record")
    return samples


def preamp_gain(time, x, output, clock, vdd, period, start, stop):
    """Slope of the preamp's differential output against its input, fitted over the ramp at a
    quarter period before each clock edge, where neither slicer is switching."""
    edges = crossings(time, clock, vdd / 2, 1)
    instants = edges[(edges >= start) & (edges <= stop)] - period / 4
    if instants.size < 3:
        raise RxError("too few clock edges on the ramp to fit the preamp's gain")
    inputs = at(time, x, instants)
    if np.ptp(inputs) <= 0:
        raise RxError("the ramp does not move the preamp's input")
    return float(np.polyfit(inputs, at(time, output, instants), 1)[0])


def receiver_offsets(waves, vdd, period, start, stop):
    """Rising- and falling-edge slicer trips at the pad (pad - VREF, volts) and the preamp's gain
    of every sample, in sample order."""
    time = waves["time"]
    vref = column(waves, "v(vref)")
    rise, fall, gain = [], [], []
    for sample in sample_numbers(waves):
        x = column(waves, f"v(pad{sample})") - vref
        for trips, clock, q in ((rise, f"v(ck{sample})", f"v(q_rise{sample})"),
                                (fall, f"v(ckb{sample})", f"v(q_fall{sample})")):
            trips.append(slicer_trip(time, x, column(waves, clock), column(waves, q), vdd, period, start, stop))
        output = column(waves, f"v(outp{sample})") - column(waves, f"v(outn{sample})")
        gain.append(preamp_gain(time, x, output, column(waves, f"v(ck{sample})"), vdd, period, start, stop))
    return np.array(rise), np.array(fall), np.array(gain)


# Data path

def path_delay(time, pad, vref, outp, outn):
    """Delay from the pad's VREF crossing to the preamp's differential zero crossing, as the mean
    of the rising-edge mean and the falling-edge mean."""
    signal = pad - vref
    output = outp - outn
    means = []
    for direction in (1, -1):
        starts = crossings(time, signal, 0.0, direction)
        ends = crossings(time, output, 0.0, direction)
        delays = []
        for index, start in enumerate(starts):
            limit = starts[index + 1] if index + 1 < starts.size else time[-1]
            found = ends[(ends > start) & (ends < limit)]
            if found.size == 0:
                raise RxError(f"no output crossing after the pad edge at {start:.4g} s")
            delays.append(found[0] - start)
        if not delays:
            raise RxError(f"no {'rising' if direction > 0 else 'falling'} pad edge")
        means.append(np.mean(delays))
    return float(np.mean(means))


def data_delay(path):
    waves = read_waves(path)
    return path_delay(waves["time"], column(waves, "v(pad)"), column(waves, "v(vref)"),
                      column(waves, "v(outp)"), column(waves, "v(outn)"))


def slope(low, high, step):
    if not step > 0:
        raise RxError("the step must be positive")
    return (high - low) / step


# Bias wake-up

def wake_time(time, enable, current, vdd, settle_from, settle_to, fraction=0.95):
    """Time from enable rising to the output current reaching and keeping fraction of its
    settled value, with the settled value averaged over settle_from to settle_to."""
    rises = crossings(time, enable, vdd / 2, 1)
    if rises.size == 0:
        raise RxError("enable never rises")
    start = rises[0]
    window = (time >= settle_from) & (time <= settle_to)
    if np.count_nonzero(window) < 2 or settle_from <= start:
        raise RxError("no settled window after enable")
    settled = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    if not settled > 0:
        raise RxError("output current does not flow after enable")
    span = (time >= start) & (time <= settle_to)
    below = np.nonzero(current[span] < fraction * settled)[0]
    if below.size == 0:
        return 0.0
    t, i = time[span], current[span]
    last = below[-1]
    if last + 1 >= t.size:
        raise RxError("output current never keeps its settled value")
    level = fraction * settled
    ready = t[last] + (level - i[last]) / (i[last + 1] - i[last]) * (t[last + 1] - t[last])
    return ready - start


def mean_between(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise RxError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


# Write burst through rx_data

def burst_positions(word, bit):
    """Burst positions that word `word` holds on qr<bit> and qf<bit>.

    Counting E(1) as the first rising strobe edge after the dividers leave reset, the
    rising-edge deserialiser holds E(4m-1) to E(4m+2) on q0 to q3, and the falling one the
    falling edges after them. Rising edge k samples burst bit 2k - 2 and the falling edge
    after it bit 2k - 1, so q<bit> of word m holds bits 8m - 4 + 2 bit (rising) and the
    next one (falling).
    """
    rising = 8 * word - 4 + 2 * bit
    return rising, rising + 1


def burst_errors(time, load_clock, outputs, sent, words, vdd, capture_after=2):
    """Errors and bits compared: word m is read at load-clock rising edge m + capture_after."""
    edges = crossings(time, load_clock, vdd / 2, 1)
    errors = compared = 0
    for word in words:
        index = word + capture_after - 1
        if index >= edges.size:
            raise RxError(f"no load clock edge to read word {word}")
        for bit in range(4):
            for output, position in zip((f"qr{bit}", f"qf{bit}"), burst_positions(word, bit)):
                if position >= len(sent):
                    raise RxError(f"word {word} reaches past the {len(sent)} bits sent")
                received = int(at(time, outputs[output], [edges[index]])[0] > vdd / 2)
                errors += received != sent[position]
                compared += 1
    return errors, compared


# Commands

def command_resolve(args):
    waves = read_waves(args.waves)
    time = waves["time"]
    figures = {}
    for slicer, clock in (("rise", "v(ck0)"), ("fall", "v(ckb0)")):
        x = column(waves, f"v(inp_source_{slicer})") - column(waves, f"v(inn_source_{slicer})")
        delays = resolve_delays(time, column(waves, clock), column(waves, f"v(q_{slicer}0)"), x,
                                args.vdd, args.period, args.skip)
        figures[f"resolve_{slicer}_ps"] = 1e12 * np.max(delays)
    figures["resolve_ps"] = max(figures.values())
    return figures


def command_loads(args):
    waves = read_waves(args.waves)
    time = waves["time"]
    figures = {}
    for probe, net, window in (("deser_ck", "v(ck0)", args.period / 4), ("divider_ck", "v(ck0)", args.period / 4),
                               ("deser_ckb", "v(ckb0)", args.period / 4), ("dummy_ckb", "v(ckb0)", args.period / 4),
                               ("deser_d_rise", "v(q_rise0)", args.period / 8),
                               ("deser_d_fall", "v(q_fall0)", args.period / 8)):
        figures[f"{probe}_f"] = equivalent_capacitance(time, column(waves, f"i(v{probe}0)"),
                                                       column(waves, net), args.vdd, window)
    return figures


def command_clock(args):
    clocks = unit_clocks(read_waves(args.waves), 0, args.vdd)
    return {"ck_delay_s": clocks["ck_delay"], "ckb_delay_s": clocks["ckb_delay"],
            "ck_rise_ps": 1e12 * clocks["ck_rise"], "ckb_rise_ps": 1e12 * clocks["ckb_rise"]}


def command_aperture(args):
    waves = read_waves(args.waves)
    trials = read_trials(args.trials)
    reference = unit_clocks(read_waves(args.reference), 0, args.vdd)
    units = sorted({trial[0] for trial in trials})
    mismatch = clock_mismatch(reference, [unit_clocks(waves, unit, args.vdd) for unit in units])
    if mismatch * 1e12 > args.tolerance_ps:
        raise RxError(f"light units' clock edges differ from the full unit's by {mismatch * 1e12:.2f} ps, "
                      f"more than {args.tolerance_ps} ps")
    period = np.median(np.diff(crossings(waves["time"], column(waves, "v(clock)"), args.vdd / 2, 1)))
    if args.pooled:
        flips = trial_flips(waves, trials, args.vdd, period, pooled=True)
        return {"late_ps": 1e12 * flips[("both", "late")], "early_ps": 1e12 * flips[("both", "early")],
                "clock_mismatch_ps": 1e12 * mismatch}
    flips = trial_flips(waves, trials, args.vdd, period)
    windows, worst = aperture_window(flips)
    figures = {f"{slicer}_{family}_ps": 1e12 * flips[(slicer, family)] for slicer, family in flips}
    for slicer, (start, end) in windows.items():
        figures[f"aperture_{slicer}_ps"] = 1e12 * (end - start)
    figures["aperture_ps"] = 1e12 * (windows[worst][1] - windows[worst][0])
    figures["aperture_start_ps"] = 1e12 * windows[worst][0]
    figures["aperture_end_ps"] = 1e12 * windows[worst][1]
    figures["clock_mismatch_ps"] = 1e12 * mismatch
    return figures


def distinct_decks(decks):
    """Refuses decks whose trips are all identical, which is what two decks that drew the same
    mismatch give."""
    for first in range(len(decks)):
        for second in range(first + 1, len(decks)):
            if decks[first].shape == decks[second].shape and np.array_equal(decks[first], decks[second]):
                raise RxError(f"offset decks {first} and {second} drew the same mismatch")


def command_offset(args):
    """The receiver's offset at the pad, each slicer on its own edge behind the shared preamp,
    pooled over every sample of every deck."""
    rise, fall, gain, decks = [], [], [], []
    for path in args.waves:
        waves = read_waves(path)
        period = np.median(np.diff(crossings(waves["time"], column(waves, "v(ck0)"), args.vdd / 2, 1)))
        trips = receiver_offsets(waves, args.vdd, period, args.start, args.stop)
        for values, part in zip((rise, fall, gain), trips):
            values.extend(part)
        decks.append(np.concatenate(trips[:2]))
    distinct_decks(decks)
    rise, fall, gain = np.array(rise), np.array(fall), np.array(gain)
    if np.any(gain <= 0):
        raise RxError(f"a preamp gain of {np.min(gain):.3g} inverts, so its outputs or inputs are swapped")
    if np.ptp(rise) < 1e-6 or np.ptp(fall) < 1e-6:
        raise RxError("every slicer on one edge trips at the same input, so the run had no mismatch")
    print("model.rx offset: mean trip of each deck " +
          ", ".join(f"{1e3 * np.mean(deck):+.3f}" for deck in decks) + " mV", file=sys.stderr)

    offsets = 1e3 * np.concatenate((rise, fall))
    mean, sigma = offset_statistics(offsets)
    figures = {"rx_offset_mean_mv": mean, "rx_offset_sigma_mv": sigma, "offset_samples": rise.size,
               "offset_decks": len(decks), "rx_offset_worst_mv": float(np.max(np.abs(offsets)))}
    for name, trips in (("rise", rise), ("fall", fall)):
        figures[f"rx_offset_{name}_mean_mv"], figures[f"rx_offset_{name}_sigma_mv"] = offset_statistics(1e3 * trips)
    figures["rx_gain"] = float(np.mean(gain))
    figures["rx_gain_low"] = float(np.min(gain))
    return figures


def command_delay(args):
    return {"data_delay_s": data_delay(args.waves)}


def command_sensitivity(args):
    low_supply, high_supply = (data_delay(path) for path in args.supply)
    low_temperature, high_temperature = (data_delay(path) for path in args.temperature)
    return {"delay_supply_low_s": low_supply, "delay_supply_high_s": high_supply,
            "delay_temperature_low_s": low_temperature, "delay_temperature_high_s": high_temperature,
            "ps_per_mv": 1e12 * slope(low_supply, high_supply, args.supply_step_mv),
            "ps_per_c": 1e12 * slope(low_temperature, high_temperature, args.temperature_step_c)}


def command_wake(args):
    waves = read_waves(args.waves)
    time = waves["time"]
    enable = column(waves, "v(en)")
    figures = {}
    for index, name in enumerate(args.outputs):
        current = column(waves, name)
        figures[f"bias_wake{index}_ns"] = 1e9 * wake_time(time, enable, current, args.vdd,
                                                         args.settle[0], args.settle[1])
        figures[f"bias_on{index}_ua"] = 1e6 * mean_between(time, current, args.settle[0], args.settle[1])
    figures["bias_wake_ns"] = max(value for key, value in figures.items() if key.startswith("bias_wake"))
    supply = -column(waves, args.supply)
    figures["bias_off_ua"] = 1e6 * max(mean_between(time, supply, *args.off_before),
                                       mean_between(time, supply, *args.off_after))
    return figures


def command_burst(args):
    waves = read_waves(args.waves)
    if set(args.bits) - {"0", "1"} or not args.bits:
        raise RxError("bits must be a string of 0 and 1")
    outputs = {f"{side}{bit}": column(waves, f"v({side}{bit})") for side in ("qr", "qf") for bit in range(4)}
    errors, compared = burst_errors(waves["time"], column(waves, "v(ck4)"), outputs,
                                    [int(bit) for bit in args.bits], range(args.first_word, args.last_word + 1),
                                    args.vdd)
    return {"rx_prbs_errors": errors, "rx_prbs_bits": compared}


def parser():
    main = argparse.ArgumentParser(prog="python3 -m model.rx")
    commands = main.add_subparsers(dest="command", required=True)

    command = commands.add_parser("resolve")
    command.add_argument("waves")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--period", type=float, required=True)
    command.add_argument("--skip", type=int, default=1)
    command.set_defaults(run=command_resolve)

    command = commands.add_parser("loads")
    command.add_argument("waves")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--period", type=float, required=True)
    command.set_defaults(run=command_loads)

    command = commands.add_parser("clock")
    command.add_argument("waves")
    command.add_argument("--vdd", type=float, required=True)
    command.set_defaults(run=command_clock)

    command = commands.add_parser("aperture")
    command.add_argument("waves")
    command.add_argument("trials")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--reference", required=True)
    command.add_argument("--tolerance-ps", type=float, required=True)
    command.add_argument("--pooled", action="store_true", help="one flip per family over both slicers")
    command.set_defaults(run=command_aperture)

    command = commands.add_parser("offset", help="receiver offset at the pad and the preamp's gain")
    command.add_argument("waves", nargs="+", help="one record for each deck")
    command.add_argument("--vdd", type=float, required=True)
    for name in ("--start", "--stop"):
        command.add_argument(name, type=float, required=True)
    command.set_defaults(run=command_offset)

    command = commands.add_parser("delay")
    command.add_argument("waves")
    command.set_defaults(run=command_delay)

    command = commands.add_parser("sensitivity")
    command.add_argument("--supply", nargs=2, required=True, metavar=("LOW", "HIGH"))
    command.add_argument("--temperature", nargs=2, required=True, metavar=("LOW", "HIGH"))
    command.add_argument("--supply-step-mv", type=float, required=True)
    command.add_argument("--temperature-step-c", type=float, required=True)
    command.set_defaults(run=command_sensitivity)

    command = commands.add_parser("burst")
    command.add_argument("waves")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--bits", required=True)
    command.add_argument("--first-word", type=int, required=True)
    command.add_argument("--last-word", type=int, required=True)
    command.set_defaults(run=command_burst)

    command = commands.add_parser("wake")
    command.add_argument("waves")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--outputs", nargs="+", required=True)
    command.add_argument("--supply", required=True)
    command.add_argument("--settle", type=float, nargs=2, required=True)
    command.add_argument("--off-before", type=float, nargs=2, required=True)
    command.add_argument("--off-after", type=float, nargs=2, required=True)
    command.set_defaults(run=command_wake)
    return main


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.run(args)
    except (RxError, ValueError) as problem:
        print(f"model.rx {args.command}: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

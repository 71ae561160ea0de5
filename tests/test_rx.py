import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import link, rx

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
PERIOD = 1.25e-9


def write_waves(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "model.rx", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.strip().splitlines())}


def square(time, first, period, edge, high=VDD, inverted=False):
    """Square wave with linear edges of `edge` seconds, rising at first + k period."""
    phase = np.mod(time - first + edge / 2, period)
    ramp_up = np.clip(phase / edge, 0, 1)
    ramp_down = np.clip((phase - period / 2) / edge, 0, 1)
    value = high * (ramp_up - ramp_down)
    value[time < first - edge / 2] = 0
    return high - value if inverted else value


def steps(time, changes, initial, high=VDD, edge=20e-12):
    """Two-level waveform with linear edges centred on each change time."""
    value = np.full_like(time, initial * high)
    level = initial
    for when, new in changes:
        ramp = np.clip((time - when + edge / 2) / edge, 0, 1)
        value = value + (new - level) * high * ramp
        level = new
    return value


# crossings

def test_crossings_of_a_ramp_in_each_direction():
    time = np.linspace(0, 4, 401)
    value = np.interp(time, [0, 1, 2, 3, 4], [0, 2, 2, 0, 0])
    assert rx.crossings(time, value, 0.5, 1) == pytest.approx([0.25])
    assert rx.crossings(time, value, 0.5, -1) == pytest.approx([2.75])


# resolution

def decision_record(delays, signs, period=PERIOD, first=0.5e-9):
    time = np.arange(0, first + len(signs) * period, 1e-12)
    clock = square(time, first, period, 40e-12)
    x_changes = [(first + (k + 0.5) * period, 1 if signs[k + 1] > 0 else 0) for k in range(len(signs) - 1)]
    x = 0.02 * steps(time, x_changes, 1 if signs[0] > 0 else 0, high=1.0) - 0.01
    q_changes = [(first + k * period + delays[k], 1 if signs[k] > 0 else 0) for k in range(len(signs))]
    q = steps(time, q_changes, 0 if signs[0] > 0 else 1)
    return time, clock, q, x


def test_resolve_delays_are_clock_to_output():
    delays = [150e-12, 180e-12, 210e-12, 170e-12]
    time, clock, q, x = decision_record(delays, [1, -1, 1, -1])
    assert rx.resolve_delays(time, clock, q, x, VDD, PERIOD, skip=1) == pytest.approx(delays[1:], abs=0.5e-12)


def test_resolve_fails_when_output_goes_the_wrong_way():
    delays = [150e-12, 180e-12, 210e-12, 170e-12]
    time, clock, q, x = decision_record(delays, [1, -1, 1, -1])
    with pytest.raises(rx.RxError):
        rx.resolve_delays(time, clock, q, -x, VDD, PERIOD, skip=1)


def test_resolve_fails_when_a_decision_is_missing():
    delays = [150e-12, 180e-12, 210e-12, 170e-12]
    time, clock, q, x = decision_record(delays, [1, -1, 1, -1])
    q = np.where(time > 2.4e-9, q[np.searchsorted(time, 2.4e-9)], q)
    with pytest.raises(rx.RxError):
        rx.resolve_delays(time, clock, q, x, VDD, PERIOD, skip=1)


@pytest.mark.parametrize("rise_ps,fall_ps", [(190, 230), (230, 190)])
def test_resolve_command_takes_the_slower_slicer(tmp_path, rise_ps, fall_ps):
    signs = [1, -1, 1, -1, 1]
    time, ck, q_rise, x = decision_record([rise_ps * 1e-12] * 5, signs)
    _, _, q_fall, _ = decision_record([fall_ps * 1e-12] * 5, signs)
    columns = {"time": time, "v(ck0)": ck, "v(ckb0)": ck, "v(q_rise0)": q_rise, "v(q_fall0)": q_fall,
               "v(inp_source_rise)": 1.3 + x / 2, "v(inn_source_rise)": 1.3 - x / 2,
               "v(inp_source_fall)": 1.3 + x / 2, "v(inn_source_fall)": 1.3 - x / 2}
    path = write_waves(tmp_path / "nominal.txt", columns)
    result = figures(run("resolve", str(path), "--vdd", str(VDD), "--period", str(PERIOD)))
    assert result["resolve_ps"] == pytest.approx(230, abs=0.5)
    assert result["resolve_rise_ps"] == pytest.approx(rise_ps, abs=0.5)
    assert result["resolve_fall_ps"] == pytest.approx(fall_ps, abs=0.5)


# load charge

def test_equivalent_capacitance_of_a_known_capacitor():
    time = np.arange(0, 6e-9, 1e-12)
    net = square(time, 0.5e-9, PERIOD, 60e-12)
    current = 5e-15 * np.gradient(net, time)
    assert rx.equivalent_capacitance(time, current, net, VDD, PERIOD / 4) == pytest.approx(5e-15, rel=1e-3)


def test_equivalent_capacitance_fails_on_a_reversed_meter():
    time = np.arange(0, 6e-9, 1e-12)
    net = square(time, 0.5e-9, PERIOD, 60e-12)
    current = -5e-15 * np.gradient(net, time)
    with pytest.raises(rx.RxError):
        rx.equivalent_capacitance(time, current, net, VDD, PERIOD / 4)


# clock edges

def test_clock_figures_give_delay_and_rise_time():
    time = np.arange(0, 6e-9, 1e-12)
    source = square(time, 0.5e-9, PERIOD, 50e-12)
    clock = square(time, 0.5e-9 + 300e-12, PERIOD, 100e-12)
    delay, rise = rx.clock_figures(time, source, clock, VDD, False)
    assert delay == pytest.approx(300e-12, abs=0.1e-12)
    assert rise == pytest.approx(60e-12, abs=0.1e-12)

    inverted = square(time, 0.5e-9 + PERIOD / 2 + 320e-12, PERIOD, 100e-12)
    delay, rise = rx.clock_figures(time, source, inverted, VDD, True)
    assert delay == pytest.approx(320e-12, abs=0.1e-12)


def test_clock_mismatch_is_the_worst_difference():
    reference = {"ck_delay": 300e-12, "ck_rise": 80e-12}
    units = [{"ck_delay": 301e-12, "ck_rise": 80e-12}, {"ck_delay": 300e-12, "ck_rise": 77e-12}]
    assert rx.clock_mismatch(reference, units) == pytest.approx(3e-12)
    assert rx.clock_mismatch(reference, units[::-1]) == pytest.approx(3e-12)


# aperture

def test_late_step_flips_between_the_last_win_and_the_first_loss():
    assert rx.flip_offset([0, 10, 20, 30, 40], [1, 1, 1, 0, 0], "late") == pytest.approx(25)


def test_early_step_flips_the_other_way_and_order_does_not_matter():
    assert rx.flip_offset([40, 0, 30, 10, 20], [1, 0, 1, 0, 0], "early") == pytest.approx(25)


@pytest.mark.parametrize("bits,family", [([0, 0, 0, 1, 1], "late"), ([1, 1, 0, 0, 0], "early"),
                                         ([1, 0, 1, 0, 0], "late"), ([1, 1, 1, 1, 1], "late")])
def test_flip_fails_on_a_wrong_or_missing_flip(bits, family):
    with pytest.raises(rx.RxError):
        rx.flip_offset([0, 10, 20, 30, 40], bits, family)


@pytest.mark.parametrize("rise,fall", [((10e-12, 40e-12), (12e-12, 60e-12)), ((12e-12, 60e-12), (10e-12, 40e-12))])
def test_aperture_window_picks_the_wider_slicer(rise, fall):
    flips = {("rise", "early"): rise[0], ("rise", "late"): rise[1],
             ("fall", "early"): fall[0], ("fall", "late"): fall[1]}
    windows, worst = rx.aperture_window(flips)
    assert windows[worst] == pytest.approx((12e-12, 60e-12))


def test_aperture_window_fails_when_it_ends_before_it_starts():
    flips = {("rise", "early"): 50e-12, ("rise", "late"): 20e-12,
             ("fall", "early"): 10e-12, ("fall", "late"): 40e-12}
    with pytest.raises(rx.RxError):
        rx.aperture_window(flips)


def aperture_files(tmp_path, window, shift=0.0):
    """A light unit whose slicers decide 1 when the step covers a tenth of [start, end] after each edge,
    the reference clock, and the trial table."""
    start, end = window
    first, slots = 0.5e-9, 12
    time = np.arange(0, first + (slots + 2) * PERIOD, 1e-12)
    source = square(time, first, PERIOD, 50e-12)
    ck = square(time, first + 300e-12 + shift, PERIOD, 80e-12)
    ckb = square(time, first + PERIOD / 2 + 300e-12 + shift, PERIOD, 80e-12)
    rows, columns = [], {"time": time, "v(clock)": source, "v(ck0)": ck, "v(ckb0)": ckb}
    offsets = np.linspace(-20e-12, 80e-12, 6)
    for slicer, clock_delay in (("rise", 300e-12), ("fall", 300e-12 + PERIOD / 2)):
        changes = []
        slot = 1
        for family in ("late", "early"):
            for offset in offsets:
                edge = first + slot * PERIOD + clock_delay + shift
                covered = (end - max(start, offset)) if family == "late" else (min(end, offset) - start)
                wins = covered > 0.1 * (end - start)
                changes.append((edge + 200e-12, int(wins)))
                rows.append(f"0 {0 if slicer == 'rise' else 1} {slot} {0 if family == 'late' else 1} "
                            f"{edge - shift + offset:.12e}")
                slot += 1
        columns[f"v(q_{slicer}0)"] = steps(time, changes, 0)
    reference = write_waves(tmp_path / "reference.txt",
                            {"time": time, "v(clock)": source, "v(ck0)": square(time, first + 300e-12, PERIOD, 80e-12),
                             "v(ckb0)": square(time, first + PERIOD / 2 + 300e-12, PERIOD, 80e-12)})
    waves = write_waves(tmp_path / "aperture.txt", columns)
    trials = tmp_path / "trials.txt"
    trials.write_text("# unit slicer slot family step_s\n" + "\n".join(rows) + "\n")
    return waves, trials, reference


def test_aperture_command_finds_a_known_window(tmp_path):
    waves, trials, reference = aperture_files(tmp_path, (0.0, 40e-12))
    result = figures(run("aperture", str(waves), str(trials), "--vdd", str(VDD), "--reference", str(reference),
                         "--tolerance-ps", "2"))
    # trials every 20 ps: the late flip lies between 20 and 40 ps, the early one between 0 and 20 ps
    assert result["rise_late_ps"] == pytest.approx(30, abs=0.5)
    assert result["rise_early_ps"] == pytest.approx(10, abs=0.5)
    assert result["aperture_ps"] == pytest.approx(20, abs=0.5)
    assert result["clock_mismatch_ps"] == pytest.approx(0, abs=0.1)


def test_pooled_aperture_gives_one_flip_per_family(tmp_path):
    waves, trials, reference = aperture_files(tmp_path, (0.0, 40e-12))
    result = figures(run("aperture", str(waves), str(trials), "--vdd", str(VDD), "--reference", str(reference),
                         "--tolerance-ps", "2", "--pooled"))
    assert result["late_ps"] == pytest.approx(30, abs=0.5)
    assert result["early_ps"] == pytest.approx(10, abs=0.5)


def test_aperture_command_fails_when_light_clocks_differ(tmp_path):
    waves, trials, reference = aperture_files(tmp_path, (0.0, 40e-12), shift=5e-12)
    assert run("aperture", str(waves), str(trials), "--vdd", str(VDD), "--reference", str(reference),
               "--tolerance-ps", "2").returncode != 0


def test_garbled_trial_table_fails(tmp_path):
    path = tmp_path / "trials.txt"
    path.write_text("0 0 1 0 1e-9\n0 2 1 0 2e-9\n")
    with pytest.raises(rx.RxError):
        rx.read_trials(path)
    path.write_text("0 0 1 0 1e-9\n0 0 1 0\n")
    with pytest.raises(ValueError):
        rx.read_trials(path)


# offset

def test_ramp_trip_is_midway_between_decisions():
    x = np.arange(-10, 11) * 1e-3
    assert rx.ramp_trips(x, (x > 2.5e-3).astype(int)) == pytest.approx(2.5e-3)
    down = x[::-1]
    assert rx.ramp_trips(down, (down > -3.5e-3).astype(int)) == pytest.approx(-3.5e-3)


def test_ramp_trip_fails_without_a_single_flip():
    x = np.arange(-5, 6) * 1e-3
    with pytest.raises(rx.RxError):
        rx.ramp_trips(x, np.zeros(x.size, dtype=int))
    with pytest.raises(rx.RxError):
        rx.ramp_trips(x, [0, 0, 0, 1, 0, 1, 1, 1, 1, 1, 1])


def offset_record(thresholds, rising=True, decisions_on_ramp=40):
    """A ramp of +-20 mV from start to stop and one clock; each slicer decides x > its threshold."""
    first = 0.5e-9
    time = np.arange(0, first + (decisions_on_ramp + 2) * PERIOD, 2e-12)
    clock = square(time, first, PERIOD, 50e-12)
    start, stop = first + PERIOD / 2, first + PERIOD / 2 + decisions_on_ramp * PERIOD
    ends = (-0.02, 0.02) if rising else (0.02, -0.02)
    x = np.interp(time, [0, start, stop], [ends[0], ends[0], ends[1]])
    edges = rx.crossings(time, clock, VDD / 2, 1)
    outputs = [steps(time, [(edge + 200e-12, int(value > threshold))
                            for edge, value in zip(edges, np.interp(edges, time, x))], 0)
               for threshold in thresholds]
    return time, clock, x, outputs, start, stop


@pytest.mark.parametrize("threshold,rising", [(3.3e-3, True), (-4.6e-3, True), (3.3e-3, False)])
def test_slicer_trip_on_either_ramp(threshold, rising):
    time, clock, x, (q,), start, stop = offset_record([threshold], rising)
    # the ramp moves 1 mV a decision, so the trip sits within 0.5 mV of the threshold
    assert rx.slicer_trip(time, x, clock, q, VDD, PERIOD, start, stop) == pytest.approx(threshold, abs=0.5e-3)


def receiver_deck(rise, fall, gains, span_mv=40.0, decisions=40):
    """An offset deck's record: sample s has its own pad on a ramp of span_mv (rising for even s,
    falling for odd s) against a VREF of 0.9 V, a preamp of gain gains[s], and two slicers that
    decide pad - VREF > their trip on the edges of ck and ckb. At ck's edges the pad sits half a
    millivolt off the whole millivolts and at ckb's edges on them, so rising-edge trips on whole
    millivolts and falling-edge trips half a millivolt off them are found exactly."""
    first = 0.5e-9
    start, stop = first + PERIOD / 2, first + PERIOD / 2 + decisions * PERIOD
    time = np.arange(0, stop + PERIOD, 5e-12)
    ck = square(time, first, PERIOD, 50e-12)
    ckb = square(time, first + PERIOD / 2, PERIOD, 50e-12)
    span = span_mv * 1e-3
    columns = {"time": time, "v(vref)": np.full(time.size, 0.9)}
    for sample, (rise_trip, fall_trip, gain) in enumerate(zip(rise, fall, gains)):
        direction = 1 if sample % 2 == 0 else -1
        x = np.interp(time, [0, start, stop], [-direction * span / 2, -direction * span / 2, direction * span / 2])
        columns[f"v(pad{sample})"] = 0.9 + x
        columns[f"v(outp{sample})"] = 1.4 + gain * x / 2
        columns[f"v(outn{sample})"] = 1.4 - gain * x / 2
        columns[f"v(ck{sample})"] = ck
        columns[f"v(ckb{sample})"] = ckb
        for name, clock, trip in (("rise", ck, rise_trip), ("fall", ckb, fall_trip)):
            edges = rx.crossings(time, clock, VDD / 2, 1)
            columns[f"v(q_{name}{sample})"] = steps(time, [(edge + 200e-12, int(value > trip * 1e-3))
                                                           for edge, value in zip(edges, np.interp(edges, time, x))], 0)
    return columns, start, stop


RISE_TRIPS = [3.0, -6.0, 7.0, -1.0]
FALL_TRIPS = [2.5, -4.5, 10.5, 1.5]
GAINS = [3.0, 2.5, 3.5, 3.2]


def offset_run(tmp_path, *decks, start, stop):
    paths = [str(write_waves(tmp_path / f"offset{index}.txt", columns)) for index, columns in enumerate(decks)]
    return run("offset", *paths, "--vdd", str(VDD), "--start", str(start), "--stop", str(stop))


@pytest.mark.parametrize("order", [1, -1])
def test_receiver_offset_of_known_trips_and_gains(tmp_path, order):
    deck, start, stop = receiver_deck(RISE_TRIPS[::order], FALL_TRIPS[::order], GAINS[::order])
    result = figures(offset_run(tmp_path, deck, start=start, stop=stop))
    offsets = np.array(RISE_TRIPS + FALL_TRIPS)
    assert result["offset_samples"] == 4
    assert result["offset_decks"] == 1
    assert result["rx_offset_mean_mv"] == pytest.approx(np.mean(offsets), abs=1e-4)
    assert result["rx_offset_sigma_mv"] == pytest.approx(np.std(offsets, ddof=1), abs=1e-4)
    assert result["rx_offset_rise_mean_mv"] == pytest.approx(np.mean(RISE_TRIPS), abs=1e-4)
    assert result["rx_offset_fall_mean_mv"] == pytest.approx(np.mean(FALL_TRIPS), abs=1e-4)
    assert result["rx_offset_worst_mv"] == pytest.approx(10.5, abs=1e-4)
    assert result["rx_gain"] == pytest.approx(np.mean(GAINS), rel=1e-4)
    assert result["rx_gain_low"] == pytest.approx(2.5, rel=1e-4)


def test_receiver_offset_pools_decks_that_differ(tmp_path):
    first, start, stop = receiver_deck(RISE_TRIPS, FALL_TRIPS, GAINS)
    second, _, _ = receiver_deck([-2.0, 5.0], [-3.5, 4.5], [3.0, 3.0])
    result = figures(offset_run(tmp_path, first, second, start=start, stop=stop))
    offsets = np.array(RISE_TRIPS + [-2.0, 5.0] + FALL_TRIPS + [-3.5, 4.5])
    assert result["offset_samples"] == 6
    assert result["offset_decks"] == 2
    assert result["rx_offset_mean_mv"] == pytest.approx(np.mean(offsets), abs=1e-4)
    assert result["rx_offset_sigma_mv"] == pytest.approx(np.std(offsets, ddof=1), abs=1e-4)


def test_receiver_offset_fails_on_two_decks_with_the_same_draws(tmp_path):
    deck, start, stop = receiver_deck(RISE_TRIPS, FALL_TRIPS, GAINS)
    result = offset_run(tmp_path, deck, deck, start=start, stop=stop)
    assert result.returncode != 0
    assert "same mismatch" in result.stderr


def test_receiver_offset_fails_on_swapped_preamp_outputs(tmp_path):
    deck, start, stop = receiver_deck(RISE_TRIPS, FALL_TRIPS, GAINS)
    deck["v(outp1)"], deck["v(outn1)"] = deck["v(outn1)"], deck["v(outp1)"]
    assert offset_run(tmp_path, deck, start=start, stop=stop).returncode != 0


def test_receiver_offset_fails_on_a_trip_off_the_ramp(tmp_path):
    deck, start, stop = receiver_deck([3.0, -6.0, 25.0, -1.0], FALL_TRIPS, GAINS)
    assert offset_run(tmp_path, deck, start=start, stop=stop).returncode != 0


def test_receiver_offset_fails_without_mismatch(tmp_path):
    deck, start, stop = receiver_deck([2.0] * 4, [2.5] * 4, GAINS)
    result = offset_run(tmp_path, deck, start=start, stop=stop)
    assert result.returncode != 0
    assert "no mismatch" in result.stderr


def test_receiver_offset_fails_without_vref(tmp_path):
    deck, start, stop = receiver_deck(RISE_TRIPS, FALL_TRIPS, GAINS)
    del deck["v(vref)"]
    result = offset_run(tmp_path, deck, start=start, stop=stop)
    assert result.returncode != 0
    assert "v(vref)" in result.stderr


def test_offset_statistics_known_answer():
    mean, sigma = rx.offset_statistics([-2.0, 0.0, 2.0, 4.0])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(math.sqrt(20 / 3))


def test_offset_statistics_need_three_finite_samples():
    with pytest.raises(rx.RxError):
        rx.offset_statistics([1.0, 2.0])
    with pytest.raises(rx.RxError):
        rx.offset_statistics([1.0, math.nan, 2.0])


# the receiver's terms in the link budget

def receiver_budget(gain):
    return link.Budget(offset_mean_mv=-2.0, offset_sigma_mv=1.0, aperture_ps=15.0, step_ps=20.0, duty_ps=10.0,
                       gain=gain)


def test_budget_carries_the_pad_terms_through_the_gain():
    terms = receiver_budget(3.0).terms()
    assert terms["budget_noise_pad_mv"] == pytest.approx(14.06)
    assert terms["budget_offset_pad_mv"] == pytest.approx(5.0)
    assert terms["budget_voltage_pad_mv"] == pytest.approx(19.06)
    assert terms["budget_gain"] == pytest.approx(3.0)
    assert terms["budget_noise_mv"] == pytest.approx(42.18)
    assert terms["budget_offset_mv"] == pytest.approx(15.0)
    assert terms["budget_voltage_mv"] == pytest.approx(57.18)
    # half of each of the step, the duty error and the aperture
    assert terms["budget_timing_ps"] == pytest.approx(21.09 + 10.0 + 5.0 + 7.5)


@pytest.mark.parametrize("gain", [0.0, -3.0, math.nan])
def test_budget_refuses_a_gain_that_is_not_positive(gain):
    with pytest.raises(link.LinkError):
        receiver_budget(gain)


def test_budgeted_eye_narrows_with_the_gain():
    phase = np.linspace(-1, 1, 201)
    levels = link.Scan(phase, 0.2 * (1 - np.abs(phase)), -0.2 * (1 - np.abs(phase)))
    unity, _ = link.budgeted_eye(levels, receiver_budget(1.0))
    tripled, _ = link.budgeted_eye(levels, receiver_budget(3.0))
    # open where 0.2 V (1 - |p|) exceeds the budget
    assert unity[1] == pytest.approx(1 - 19.06e-3 / 0.2, abs=1e-3)
    assert tripled[1] == pytest.approx(1 - 57.18e-3 / 0.2, abs=1e-3)


# data path delay and drift

def delay_record(rise_delay, fall_delay):
    time = np.arange(0, 10e-9, 1e-12)
    pad = 0.4 + steps(time, [(2e-9, 1), (5e-9, 0), (7e-9, 1)], 0, high=1.0, edge=200e-12)
    vref = np.full_like(time, 0.9)
    output = 0.3 * (2 * steps(time, [(2e-9 + rise_delay, 1), (5e-9 + fall_delay, 0), (7e-9 + rise_delay, 1)],
                              0, high=1.0, edge=100e-12) - 1)
    return time, pad, vref, 1.4 + output / 2, 1.4 - output / 2


def test_path_delay_averages_rising_and_falling_edges():
    time, pad, vref, outp, outn = delay_record(100e-12, 140e-12)
    assert rx.path_delay(time, pad, vref, outp, outn) == pytest.approx(120e-12, abs=0.2e-12)


def test_path_delay_fails_on_an_inverted_output():
    time, pad, vref, outp, outn = delay_record(100e-12, 140e-12)
    with pytest.raises(rx.RxError):
        rx.path_delay(time, pad, vref, outn, outp)


def test_sensitivity_command_gives_signed_slopes(tmp_path):
    paths = []
    for name, delay in (("low", 100e-12), ("high", 109e-12), ("cold", 100e-12), ("hot", 96e-12)):
        time, pad, vref, outp, outn = delay_record(delay, delay)
        paths.append(str(write_waves(tmp_path / f"{name}.txt", {"time": time, "v(pad)": pad, "v(vref)": vref,
                                                                  "v(outp)": outp, "v(outn)": outn})))
    result = figures(run("sensitivity", "--supply", paths[0], paths[1], "--temperature", paths[2], paths[3],
                         "--supply-step-mv", "36", "--temperature-step-c", "40"))
    assert result["ps_per_mv"] == pytest.approx(0.25, abs=0.01)
    assert result["ps_per_c"] == pytest.approx(-0.1, abs=0.01)
    swapped = figures(run("sensitivity", "--supply", paths[1], paths[0], "--temperature", paths[2], paths[3],
                          "--supply-step-mv", "36", "--temperature-step-c", "40"))
    assert swapped["ps_per_mv"] == pytest.approx(-0.25, abs=0.01)


# bias wake-up

def wake_record(tau0, tau1):
    time = np.arange(0, 100e-9, 10e-12)
    enable = steps(time, [(5e-9, 1), (65e-9, 0)], 0, edge=100e-12)
    on = (time > 5e-9) & (time < 65e-9)
    current0 = np.where(on, 50e-6 * (1 - np.exp(-(time - 5e-9) / tau0)), 0.0)
    current1 = np.where(on, 50e-6 * (1 - np.exp(-(time - 5e-9) / tau1)), 0.0)
    supply = -np.where(on, 160e-6, 2e-9)
    return time, enable, current0, current1, supply


def test_wake_time_of_an_exponential():
    time, enable, current, _, _ = wake_record(4e-9, 4e-9)
    assert rx.wake_time(time, enable, current, VDD, 50e-9, 64e-9) == pytest.approx(4e-9 * math.log(20), abs=0.02e-9)


def test_wake_time_waits_for_the_last_dip():
    time, enable, current, _, _ = wake_record(2e-9, 2e-9)
    current = current * np.where((time > 20e-9) & (time < 21e-9), 0.5, 1.0)
    assert rx.wake_time(time, enable, current, VDD, 50e-9, 64e-9) == pytest.approx(16e-9, abs=0.05e-9)


@pytest.mark.parametrize("tau0,tau1", [(4e-9, 6e-9), (6e-9, 4e-9)])
def test_wake_command_takes_the_slower_output(tmp_path, tau0, tau1):
    time, enable, current0, current1, supply = wake_record(tau0, tau1)
    path = write_waves(tmp_path / "wake.txt", {"time": time, "v(en)": enable, "i(vmeter0)": current0,
                                               "i(vmeter1)": current1, "i(vsupply_bias)": supply})
    result = figures(run("wake", str(path), "--vdd", str(VDD), "--outputs", "i(vmeter0)", "i(vmeter1)",
                         "--supply", "i(vsupply_bias)", "--settle", "50e-9", "64e-9",
                         "--off-before", "1e-9", "4e-9", "--off-after", "90e-9", "99e-9"))
    assert result["bias_wake_ns"] == pytest.approx(6 * math.log(20), abs=0.05)
    assert result["bias_on0_ua"] == pytest.approx(50, abs=0.1)
    assert result["bias_off_ua"] == pytest.approx(0.002, abs=1e-4)


def test_wake_fails_when_the_output_never_flows():
    time, enable, _, _, _ = wake_record(4e-9, 4e-9)
    with pytest.raises(rx.RxError):
        rx.wake_time(time, enable, np.zeros_like(time), VDD, 50e-9, 64e-9)


# inputs that must fail

def test_missing_file_fails(tmp_path):
    assert run("delay", str(tmp_path / "absent.txt")).returncode != 0


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(pad) v(vref) v(outp) v(outn)\n0 0.4 0.9 1.4 1.4\n1e-12 0.4 0.9 1.4\n")
    assert run("delay", str(path)).returncode != 0
    path.write_text("time v(pad) v(vref) v(outp) v(outn)\n0 0.4 0.9 1.4 1.4\n1e-12 0.4 nan 1.4 1.4\n")
    assert run("delay", str(path)).returncode != 0


def test_missing_column_fails(tmp_path):
    time, pad, vref, outp, outn = delay_record(100e-12, 100e-12)
    path = write_waves(tmp_path / "waves.txt", {"time": time, "v(pad)": pad, "v(outp)": outp, "v(outn)": outn})
    result = run("delay", str(path))
    assert result.returncode != 0
    assert "v(vref)" in result.stderr


def test_unknown_command_fails():
    assert run("sigma").returncode != 0


# write burst

def test_burst_positions_follow_the_deserialiser_framing():
    assert rx.burst_positions(1, 0) == (4, 5)
    assert rx.burst_positions(2, 3) == (18, 19)


def burst_record(sent, words, swap=False):
    """ck4 with a rising edge every 5 ns and each output holding its word's bit from the capture edge."""
    time = np.arange(0, 5e-9 * (max(words) + 4), 10e-12)
    ck4 = square(time, 2.5e-9, 5e-9, 100e-12)
    outputs = {f"{side}{bit}": np.zeros_like(time) for side in ("qr", "qf") for bit in range(4)}
    for word in words:
        edge = 2.5e-9 + (word + 1) * 5e-9
        window = (time > edge - 1e-9) & (time < edge + 1e-9)
        for bit in range(4):
            rising, falling = rx.burst_positions(word, bit)
            if swap:
                rising, falling = falling, rising
            outputs[f"qr{bit}"][window] = VDD * sent[rising]
            outputs[f"qf{bit}"][window] = VDD * sent[falling]
    return time, ck4, outputs


def test_burst_errors_count_each_wrong_bit():
    sent = [int(bit) for bit in np.random.default_rng(5).integers(0, 2, 48)]
    time, ck4, outputs = burst_record(sent, range(1, 5))
    assert rx.burst_errors(time, ck4, outputs, sent, range(1, 5), VDD) == (0, 32)
    sent_wrong = list(sent)
    sent_wrong[rx.burst_positions(3, 2)[1]] ^= 1
    assert rx.burst_errors(time, ck4, outputs, sent_wrong, range(1, 5), VDD) == (1, 32)


def test_burst_errors_catch_swapped_edges():
    sent = [1, 0] * 24
    time, ck4, outputs = burst_record(sent, range(1, 5), swap=True)
    assert rx.burst_errors(time, ck4, outputs, sent, range(1, 5), VDD) == (32, 32)


def test_burst_fails_beyond_the_bits_sent():
    sent = [1, 0] * 10
    time, ck4, outputs = burst_record([1, 0] * 24, range(1, 5))
    with pytest.raises(rx.RxError):
        rx.burst_errors(time, ck4, outputs, sent, range(1, 5), VDD)

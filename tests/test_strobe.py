import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import strobe

ROOT = Path(__file__).resolve().parent.parent


def write_table(path, rows, first=None):
    # first edges equal to the second edges unless given
    lines = ["# code ck_rise_ps ck_fall_ps ckb_rise_ps ckb_fall_ps, then the same of the first edges"]
    if first is None:
        first = [row[1:] for row in rows]
    lines += [" ".join(str(value) for value in tuple(row) + tuple(extra)) for row, extra in zip(rows, first)]
    path.write_text("\n".join(lines) + "\n")
    return path


def square(time, period, start, high=1.8, delay=0.0):
    phase = np.mod(time - start - delay, period)
    wave = np.where(phase < period / 2.0, high, 0.0)
    return np.where(time < start + delay, 0.0, wave)


def write_waveforms(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))
    return path


# figures from delays

def test_range_of_a_linear_line():
    delays = 1000.0 + 12.5 * np.arange(128)
    assert strobe.delay_range(delays) == pytest.approx(1587.5)


def test_range_is_negative_when_the_line_runs_backwards():
    assert strobe.delay_range([300.0, 200.0, 100.0]) == pytest.approx(-200.0)


@pytest.mark.parametrize("delays", [[0.0, 10.0, 40.0, 50.0], [0.0, 30.0, 40.0, 50.0]])
def test_worst_step_in_either_place(delays):
    assert strobe.worst_step(delays) == pytest.approx(30.0)


def test_worst_step_counts_a_backward_step():
    assert strobe.worst_step([0.0, 10.0, -25.0, -15.0]) == pytest.approx(35.0)


def test_monotonic():
    assert strobe.monotonic([1.0, 2.0, 3.0])
    assert not strobe.monotonic([1.0, 3.0, 2.0, 4.0])
    assert not strobe.monotonic([1.0, 2.0, 2.0])


@pytest.mark.parametrize("rise, fall", [([100.0, 110.0], [120.0, 105.0]), ([120.0, 105.0], [100.0, 110.0])])
def test_duty_error_takes_the_worst_code_either_sign(rise, fall):
    assert strobe.duty_error(rise, fall) == pytest.approx(20.0)


@pytest.mark.parametrize("ck_rise, ckb_rise", [([500.0, 620.0], [512.0, 615.0]), ([512.0, 615.0], [500.0, 620.0])])
def test_slicer_duty_error_takes_the_worst_code_either_sign(ck_rise, ckb_rise):
    columns = {"ck_rise": np.array(ck_rise), "ckb_rise": np.array(ckb_rise)}
    assert strobe.slicer_duty_error(columns) == pytest.approx(12.0)


def test_choose_code_picks_the_nearest_delay():
    delays = [100.0, 110.0, 120.0, 130.0]
    assert strobe.choose_code(delays, 121.0) == 2
    assert strobe.choose_code(delays, 126.0) == 3
    assert strobe.choose_code(delays, 40.0) == 0
    assert strobe.choose_code(delays, 500.0) == 3


def test_choose_code_rejects_bad_input():
    with pytest.raises(ValueError):
        strobe.choose_code([100.0], 100.0)
    with pytest.raises(ValueError):
        strobe.choose_code([100.0, float("nan")], 100.0)
    with pytest.raises(ValueError):
        strobe.choose_code([100.0, 110.0], float("nan"))


# table

def test_summary_of_a_known_table(tmp_path):
    rows = [(code, 1000 + 20 * code, 1010 + 20 * code, 1004 + 20 * code, 998 + 20 * code) for code in range(8)]
    figures = strobe.summary(write_table(tmp_path / "table.txt", rows))
    assert figures["codes"] == 8
    assert figures["range_ps"] == pytest.approx(140.0)
    assert figures["worst_step_ps"] == pytest.approx(20.0)
    assert figures["monotonic"] == 1
    # the slicers sample 4 ps apart, and the ck pulse is 10 ps short of the pad's
    assert figures["duty_error_ps"] == pytest.approx(4.0)
    assert figures["pulse_width_error_ps"] == pytest.approx(10.0)
    assert figures["skew_ps"] == pytest.approx(6.0)


def test_summary_flags_a_non_monotonic_edge(tmp_path):
    # ckb_rise steps back, but the sampling delay still rises: 100, 120, 125 ps
    rows = [(0, 100, 100, 100, 100), (1, 120, 120, 120, 120), (2, 140, 140, 110, 140)]
    figures = strobe.summary(write_table(tmp_path / "table.txt", rows))
    assert figures["edges_monotonic"] == 0
    assert figures["monotonic"] == 1
    assert figures["worst_step_ps"] == pytest.approx(20.0)


def test_summary_flags_a_sampling_delay_that_steps_back(tmp_path):
    rows = [(0, 100, 100, 100, 100), (1, 120, 120, 120, 120), (2, 104, 140, 106, 140)]
    figures = strobe.summary(write_table(tmp_path / "table.txt", rows))
    assert figures["monotonic"] == 0
    assert figures["worst_step_ps"] == pytest.approx(20.0)
    assert figures["range_ps"] == pytest.approx(5.0)


@pytest.mark.parametrize("column", [0, 3])
def test_summary_finds_a_swallowed_pulse(tmp_path, column):
    rows = [(code, 1000 + 20 * code, 1000 + 20 * code, 1000 + 20 * code, 1000 + 20 * code) for code in range(4)]
    first = [list(row[1:]) for row in rows]
    first[2][column] -= 1250.0
    figures = strobe.summary(write_table(tmp_path / "table.txt", rows, first))
    assert figures["pulse_error_ps"] == pytest.approx(1250.0)
    assert figures["pulses_ok"] == 0
    first[2][column] += 1250.0 - 4.0
    figures = strobe.summary(write_table(tmp_path / "table.txt", rows, first))
    assert figures["pulse_error_ps"] == pytest.approx(4.0)
    assert figures["pulses_ok"] == 1


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        strobe.load_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "0 1 2 3 1 2 3 4\n1 2 3 4 1 2 3 4\n",
    "0 1 2 3 4\n1 2 3 4 5\n",
    "0 1 2 3 4 1 2 3 4\n1 2 x 4 5 2 x 4 5\n",
    "0 1 2 3 4 1 2 3 4\n1 2 nan 4 5 2 3 4 5\n",
    "1 1 2 3 4 1 2 3 4\n0 2 3 4 5 2 3 4 5\n",
    "0 1 2 3 4 1 2 3 4\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        strobe.load_table(path)


def test_command_line_fails_on_a_missing_table(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.strobe", "summary", str(tmp_path / "absent.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


def test_command_line_prints_figures(tmp_path):
    rows = [(code, 100 + 10 * code, 100 + 10 * code, 100 + 10 * code, 100 + 10 * code) for code in range(4)]
    table = write_table(tmp_path / "table.txt", rows)
    result = subprocess.run([sys.executable, "-m", "model.strobe", "summary", str(table)],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    assert "range_ps = 30" in result.stdout
    assert "monotonic = 1" in result.stdout


# waveforms

def test_rising_edge_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    voltage = np.array([0.0, 1.0, 0.0])
    edges = strobe.rising_edges(time, voltage, 0.25)
    assert edges == pytest.approx([0.25e-9])
    assert strobe.rising_edges(time, -voltage, 0.25).size == 0


def gate_waveforms(tmp_path, leak=False):
    period = 1.25e-9
    time = np.arange(0.0, 30e-9, 5e-12)
    open_time = 10e-9
    vref = 0.9
    pad = vref + 0.2 * np.sign(np.sin(2 * math.pi * (time - 2e-9) / period)) * (time > 2e-9)
    start = open_time + 0.5 * period
    ck = square(time, period, 0.0 if leak else start, delay=2e-9)
    ck2 = square(time, 2 * period, start, delay=2.3e-9)
    ck4 = square(time, 4 * period, start, delay=2.6e-9)
    return write_waveforms(tmp_path / "gate.txt", time, [pad, ck, ck2, ck4]), open_time, vref


def test_gate_check_on_sound_waveforms(tmp_path):
    path, open_time, vref = gate_waveforms(tmp_path)
    figures = strobe.gate(path, open_time, vref, 1.8)
    assert figures["gated_ck_edges"] == 0
    assert figures["gated_ck4_edges"] == 0
    assert figures["first_ck2_after_open"] == 1
    assert figures["dividers_ok"] == 1
    assert figures["ck2_delay_ps"] == pytest.approx(300.0, abs=6.0)


def test_gate_check_counts_a_leaking_strobe(tmp_path):
    path, open_time, vref = gate_waveforms(tmp_path, leak=True)
    figures = strobe.gate(path, open_time, vref, 1.8)
    assert figures["gated_ck_edges"] > 0


def test_gate_check_fails_on_a_truncated_file(tmp_path):
    path = tmp_path / "gate.txt"
    path.write_text("0 0 0 0 0 0\n")
    with pytest.raises(ValueError):
        strobe.gate(path, 1e-9, 0.9, 1.8)


def test_divider_check_finds_half_rate_and_full_rate(tmp_path):
    time = np.arange(0.0, 25e-9, 5e-12)
    clock = square(time, 1.25e-9, 1e-9)
    half = square(time, 2.5e-9, 1e-9, delay=0.3e-9)
    good = strobe.divider(write_waveforms(tmp_path / "good.txt", time, [clock, half]), 1e-9, 1.8)
    bad = strobe.divider(write_waveforms(tmp_path / "bad.txt", time, [clock, clock]), 1e-9, 1.8)
    assert good["divider_ok"] == 1
    assert bad["divider_ok"] == 0


def test_ripple_at_the_threshold_is_not_an_edge():
    time = np.arange(8) * 1e-10
    voltage = np.array([0.90, 0.91, 0.89, 0.91, 0.60, 1.10, 0.60, 1.10])
    assert strobe.rising_edges(time, voltage, 0.9).size == 4
    assert strobe.rising_edges(time, voltage, 0.9, band=0.1) == pytest.approx([4.6e-10, 6.6e-10])


# delay table by superposition

def additive_line(code, base=600.0, steps=(5.0, 10.5, 19.0, 41.0, 80.0, 162.0, 318.0)):
    return base + sum(step for bit, step in enumerate(steps) if code >> bit & 1)


def write_measured(path, codes, delay, duty=0.0):
    # the ck_rise and ckb_rise columns straddle the sampling delay by 3 ps
    rows = [(code, delay(code) - 3.0, delay(code) - 3.0 + duty, delay(code) + 3.0, delay(code) + 3.0)
            for code in codes]
    return write_table(path, rows)


BASIS = [0, 1, 2, 4, 8, 16, 32, 64]


def test_sampling_delay_is_the_mean_of_the_two_slicer_clocks():
    columns = {"ck_rise": np.array([100.0, 200.0]), "ckb_rise": np.array([110.0, 230.0])}
    assert strobe.sampling_delay(columns) == pytest.approx([105.0, 215.0])


def test_superposition_of_an_additive_line_is_exact():
    delay_of = {code: additive_line(code) for code in BASIS}
    predicted = strobe.superpose(delay_of)
    assert predicted.size == 128
    assert predicted[0] == pytest.approx(600.0)
    assert predicted[127] == pytest.approx(600.0 + 635.5)
    assert predicted[37] == pytest.approx(600.0 + 5.0 + 19.0 + 162.0)
    assert predicted[96] == pytest.approx(600.0 + 162.0 + 318.0)


def test_superposition_needs_every_basis_code():
    delay_of = {code: additive_line(code) for code in BASIS if code != 16}
    with pytest.raises(ValueError):
        strobe.superpose(delay_of)


@pytest.mark.parametrize("wrong", [(37, 12.0), (91, -12.0)])
def test_prediction_error_is_the_worst_check_of_either_sign(wrong):
    delay_of = {code: additive_line(code) for code in BASIS + [37, 91]}
    predicted = strobe.superpose(delay_of)
    code, error = wrong
    delay_of[code] += error
    delay_of[37 if code == 91 else 91] += 4.0 * np.sign(error)
    assert strobe.prediction_error(predicted, delay_of, [37, 91]) == pytest.approx(12.0)


def test_prediction_error_without_checks_fails():
    delay_of = {code: additive_line(code) for code in BASIS}
    with pytest.raises(ValueError):
        strobe.prediction_error(strobe.superpose(delay_of), delay_of, [])


def test_delay_table_of_an_additive_line(tmp_path):
    path = write_measured(tmp_path / "measured.txt", sorted(BASIS + [37, 91, 127]), additive_line, duty=8.0)
    predicted, figures = strobe.delay_table(path)
    assert figures["intrinsic_ps"] == pytest.approx(600.0)
    assert figures["range_ps"] == pytest.approx(635.5)
    # code 32 over code 31 and code 8 over code 7 are the largest steps
    assert figures["worst_step_ps"] == pytest.approx(6.5)
    assert figures["monotonic"] == 1
    assert figures["prediction_error_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["duty_error_ps"] == pytest.approx(6.0)
    assert figures["pulse_width_error_ps"] == pytest.approx(8.0)
    assert figures["check_codes"] == 3


def test_delay_table_catches_an_interaction_between_bits(tmp_path):
    # bits 5 and 6 together add 30 ps more than apart, so code 127 is off and code 37 is not
    def line(code):
        return additive_line(code) + (30.0 if code & 96 == 96 else 0.0)
    path = write_measured(tmp_path / "measured.txt", sorted(BASIS + [37, 127]), line)
    _, figures = strobe.delay_table(path)
    assert figures["prediction_error_ps"] == pytest.approx(30.0)


def test_delay_table_flags_a_line_that_runs_backwards(tmp_path):
    def line(code):
        return additive_line(code, steps=(5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 300.0))
    path = write_measured(tmp_path / "measured.txt", sorted(BASIS + [37, 91, 127]), line)
    _, figures = strobe.delay_table(path)
    # code 64 is 15 ps faster than code 63
    assert figures["monotonic"] == 0
    assert figures["worst_step_ps"] == pytest.approx(15.0)


def test_delay_table_without_a_basis_code_fails(tmp_path):
    codes = [code for code in BASIS if code != 4] + [37, 91]
    with pytest.raises(ValueError):
        strobe.delay_table(write_measured(tmp_path / "measured.txt", sorted(codes), additive_line))


def test_delay_table_without_check_codes_fails(tmp_path):
    with pytest.raises(ValueError):
        strobe.delay_table(write_measured(tmp_path / "measured.txt", BASIS, additive_line))


def test_delay_table_with_a_code_out_of_range_fails(tmp_path):
    with pytest.raises(ValueError):
        strobe.delay_table(write_measured(tmp_path / "measured.txt", sorted(BASIS + [37, 128]), additive_line))


def test_nearest_code_of_a_predicted_table(tmp_path):
    out = tmp_path / "table.txt"
    strobe.write_delay_table(out, np.array([additive_line(code) for code in range(128)]), "measured.txt")
    # 600 + 5 + 10.5 + 19 + 80 = 714.5 ps at code 23, 600 + 41 + 80 = 721 at code 24
    result = subprocess.run([sys.executable, "-m", "model.strobe", "nearest", str(out), "716e-12"],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "code = 23"
    result = subprocess.run([sys.executable, "-m", "model.strobe", "nearest", str(out), "719e-12"],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "code = 24"


def test_written_delay_table_reads_back_in_seconds(tmp_path):
    path = write_measured(tmp_path / "measured.txt", sorted(BASIS + [37, 91, 127]), additive_line)
    predicted, _ = strobe.delay_table(path)
    out = tmp_path / "table.txt"
    strobe.write_delay_table(out, predicted, "measured.txt")
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by model.strobe")
    assert len(lines) == 129
    code, delay = lines[1 + 37].split()
    assert int(code) == 37 and float(delay) == pytest.approx(786e-12)
    assert strobe.load_delay_table(out) == pytest.approx(predicted, abs=1e-3)


def test_short_delay_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("# generated\n" + "".join(f"{code} {code * 1e-12}\n" for code in range(127)))
    with pytest.raises(ValueError):
        strobe.load_delay_table(path)


def test_compare_finds_the_worst_code_of_a_sweep(tmp_path):
    predicted = np.array([additive_line(code) for code in range(128)])
    out = tmp_path / "table.txt"
    strobe.write_delay_table(out, predicted, "measured.txt")
    def line(code):
        return additive_line(code) + {5: -9.0, 100: 7.0}.get(code, 0.0)
    sweep = write_measured(tmp_path / "sweep.txt", range(128), line)
    figures = strobe.compare(out, sweep)
    assert figures["sweep_prediction_error_ps"] == pytest.approx(9.0, abs=1e-3)
    assert figures["sweep_prediction_worst_code"] == 5
    assert figures["sweep_compared_codes"] == 128


def test_table_command_writes_the_table_and_prints_figures(tmp_path):
    measured = write_measured(tmp_path / "measured.txt", sorted(BASIS + [37, 91, 127]), additive_line)
    out = tmp_path / "table.txt"
    result = subprocess.run([sys.executable, "-m", "model.strobe", "table", str(measured), str(out)],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    assert "intrinsic_ps = 600" in result.stdout
    assert "prediction_error_ps = 0" in result.stdout
    assert len(out.read_text().splitlines()) == 129


def test_table_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.strobe", "table", str(tmp_path / "absent.txt"),
                             str(tmp_path / "table.txt")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "table.txt").exists()


# supply and temperature sensitivity

def write_sensitivity(path, rows):
    lines = ["# supply_v temp_c ck_rise_ps ckb_rise_ps thermometer_v"]
    lines += [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def sensitivity_rows(vdd=1.8, temp=25.0, other=65.0, ps_per_mv=-2.0, ps_per_c=1.5, mv_per_c=-1.8, limit=None,
                     bend=0.0):
    # the delay bends by bend ps for every (10 mV)^2 of supply step, which the +-18 mV slope cancels
    def row(supply, celsius):
        step = (supply - vdd) * 1e3
        delay = 1000.0 + ps_per_mv * step + bend * (step / 10.0) ** 2 + ps_per_c * (celsius - temp)
        return (supply, celsius, delay - 4.0, delay + 4.0, 0.7 + mv_per_c * 1e-3 * (celsius - temp))
    rows = [row(vdd, temp), row(vdd - 0.018, temp), row(vdd + 0.018, temp), row(vdd, other)]
    return rows if limit is None else rows + [row(limit, temp)]


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_sensitivity_of_known_slopes_in_either_order(tmp_path, order):
    rows = sensitivity_rows()
    path = write_sensitivity(tmp_path / "rows.txt", [rows[index] for index in order])
    figures = strobe.sensitivity(path, 1.8, 25.0)
    assert figures["ps_per_mv"] == pytest.approx(-2.0)
    assert figures["ps_per_c"] == pytest.approx(1.5)
    assert figures["delay_ps"] == pytest.approx(1000.0)
    assert figures["split_ps"] == pytest.approx(-4.0)
    assert figures["thermometer_mv_per_c"] == pytest.approx(-1.8)
    assert "limit_shift_ps" not in figures


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0]])
def test_sensitivity_at_the_supply_limit_direct_and_linear(tmp_path, order):
    # 90 mV down: 180 ps on the slope, and 40.5 ps more from the bend
    rows = sensitivity_rows(limit=1.71, bend=0.5)
    path = write_sensitivity(tmp_path / "rows.txt", [rows[index] for index in order])
    figures = strobe.sensitivity(path, 1.8, 25.0, 1.71)
    assert figures["ps_per_mv"] == pytest.approx(-2.0)
    assert figures["limit_mv"] == pytest.approx(-90.0)
    assert figures["limit_linear_ps"] == pytest.approx(180.0)
    assert figures["limit_shift_ps"] == pytest.approx(220.5)
    # at ss the limit lies above
    rows = sensitivity_rows(vdd=1.71, temp=110.0, other=70.0, limit=1.89, bend=0.5)
    figures = strobe.sensitivity(write_sensitivity(tmp_path / "ss.txt", rows), 1.71, 110.0, 1.89)
    assert figures["limit_linear_ps"] == pytest.approx(-360.0)
    assert figures["limit_shift_ps"] == pytest.approx(-360.0 + 162.0)


def test_sensitivity_needs_exactly_one_row_at_the_limit(tmp_path):
    rows = sensitivity_rows(limit=1.71)
    with pytest.raises(ValueError):
        strobe.sensitivity(write_sensitivity(tmp_path / "none.txt", rows[:4]), 1.8, 25.0, 1.71)
    with pytest.raises(ValueError):
        strobe.sensitivity(write_sensitivity(tmp_path / "two.txt", rows + rows[4:]), 1.8, 25.0, 1.71)
    with pytest.raises(ValueError):
        strobe.sensitivity(write_sensitivity(tmp_path / "rows.txt", rows), 1.8, 25.0, 1.8)


@pytest.mark.parametrize("ck_rise, ckb_rise, split", [(996.0, 1004.0, -4.0), (1004.0, 996.0, 4.0)])
def test_direct_run_gives_the_sampling_delay_and_the_split(tmp_path, ck_rise, ckb_rise, split):
    path = write_sensitivity(tmp_path / "direct.txt", [(1.8, 25.0, ck_rise, ckb_rise, 0.7)])
    figures = strobe.direct(path)
    assert figures["delay_ps"] == pytest.approx(1000.0)
    assert figures["split_ps"] == pytest.approx(split)


def test_direct_run_needs_exactly_one_row(tmp_path):
    with pytest.raises(ValueError):
        strobe.direct(write_sensitivity(tmp_path / "two.txt", sensitivity_rows()[:2]))
    with pytest.raises(ValueError):
        strobe.direct(write_sensitivity(tmp_path / "none.txt", []))


@pytest.mark.parametrize("text", ["1.8 25 996.0 1004.0\n", "1.8 25 996.0 failed 0.7\n"])
def test_direct_run_fails_on_a_garbled_row(tmp_path, text):
    path = tmp_path / "direct.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        strobe.direct(path)


def test_direct_command_prints_figures_and_fails_without_rows(tmp_path):
    path = write_sensitivity(tmp_path / "direct.txt", [(1.8, 25.0, 690.0, 700.0, 0.7)])
    result = subprocess.run([sys.executable, "-m", "model.strobe", "direct", str(path)], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 0
    assert "delay_ps = 695" in result.stdout and "split_ps = -5" in result.stdout
    result = subprocess.run([sys.executable, "-m", "model.strobe", "direct", str(tmp_path / "missing.txt")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0


@pytest.mark.parametrize("vdd, limit", [(1.8, 1.71), (1.71, 1.89), (1.89, 1.71), (1.75, 1.89), (1.85, 1.71)])
def test_supply_limit_is_the_farther_one_and_the_lower_on_a_tie(vdd, limit):
    assert strobe.supply_limit(vdd) == limit


@pytest.mark.parametrize("vdd", [1.6, 2.0, float("nan")])
def test_supply_limit_outside_the_range_fails(vdd):
    with pytest.raises(ValueError):
        strobe.supply_limit(vdd)


@pytest.mark.parametrize("direct", [1010.0, 990.0])
def test_check_code_takes_the_size_of_either_error(direct):
    predicted = 1000.0 + 10.0 * np.arange(128)
    assert strobe.check_code(predicted, 0, direct, 1.0)["code_error_ps"] == pytest.approx(10.0)
    assert strobe.check_code(predicted, 2, direct + 20.0, 1.0)["predicted_ps"] == pytest.approx(1020.0)


def test_check_code_keeps_the_worse_of_the_code_and_the_table_in_both_orders():
    predicted = 1000.0 + 10.0 * np.arange(128)
    assert strobe.check_code(predicted, 5, 1052.5, 1.5)["prediction_error_ps"] == pytest.approx(2.5)
    assert strobe.check_code(predicted, 5, 1051.5, 2.5)["prediction_error_ps"] == pytest.approx(2.5)


def test_check_code_refuses_a_foreign_code_delay_or_error():
    predicted = 1000.0 + 10.0 * np.arange(128)
    for code, direct, error in ((128, 1000.0, 1.0), (-1, 1000.0, 1.0), (3, float("nan"), 1.0), (3, -5.0, 1.0),
                                (3, 1030.0, float("nan")), (3, 1030.0, -1.0)):
        with pytest.raises(ValueError):
            strobe.check_code(predicted, code, direct, error)


def test_check_and_limit_commands(tmp_path):
    table = tmp_path / "table.txt"
    strobe.write_delay_table(table, 500.0 + 12.5 * np.arange(128), "test")
    result = subprocess.run([sys.executable, "-m", "model.strobe", "check", str(table), "22", "778.5", "1.2"],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    assert "code_error_ps = 3.5" in result.stdout and "prediction_error_ps = 3.5" in result.stdout
    result = subprocess.run([sys.executable, "-m", "model.strobe", "limit", "1.8"],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "limit_v = 1.71"
    result = subprocess.run([sys.executable, "-m", "model.strobe", "check", str(tmp_path / "absent.txt"), "22", "778.5",
                             "1.2"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


def test_sensitivity_with_the_step_below_the_corner(tmp_path):
    rows = sensitivity_rows(vdd=1.71, temp=110.0, other=70.0, ps_per_mv=-3.0, ps_per_c=2.5)
    figures = strobe.sensitivity(write_sensitivity(tmp_path / "rows.txt", rows), 1.71, 110.0)
    assert figures["ps_per_mv"] == pytest.approx(-3.0)
    assert figures["ps_per_c"] == pytest.approx(2.5)


@pytest.mark.parametrize("mv_per_c", [0.0, 1.8, -4.0])
def test_sensitivity_fails_when_the_temperature_did_not_move(tmp_path, mv_per_c):
    path = write_sensitivity(tmp_path / "rows.txt", sensitivity_rows(mv_per_c=mv_per_c))
    with pytest.raises(ValueError):
        strobe.sensitivity(path, 1.8, 25.0)


def test_sensitivity_fails_on_missing_or_garbled_rows(tmp_path):
    rows = sensitivity_rows()
    with pytest.raises(ValueError):
        strobe.sensitivity(write_sensitivity(tmp_path / "short.txt", rows[:3]), 1.8, 25.0)
    with pytest.raises(ValueError):
        strobe.sensitivity(write_sensitivity(tmp_path / "other.txt", rows), 1.8, 65.0)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.8 25 1000 1000 0.7\n1.782 25 1000 x 0.7\n")
    with pytest.raises(ValueError):
        strobe.sensitivity(garbled, 1.8, 25.0)
    with pytest.raises(OSError):
        strobe.sensitivity(tmp_path / "absent.txt", 1.8, 25.0)


@pytest.mark.parametrize("temperature, step", [(25.0, (25.0, 65.0)), (110.0, (70.0, 110.0)),
                                               (0.0, (0.0, 40.0)), (70.0, (70.0, 110.0))])
def test_temperature_step_starts_or_ends_at_the_corner(temperature, step):
    assert strobe.temperature_step(temperature) == step


def test_temperature_step_outside_the_range_fails():
    with pytest.raises(ValueError):
        strobe.temperature_step(125.0)


# fine bits on one node

def bending_line(code):
    # the three fine bits switch 1, 2 and 4 units whose delay bends with their count
    units = code & 7
    coarse = code >> 3
    return 500.0 + 17.0 * units - 0.3 * units ** 2 + 135.0 * coarse


def test_basis_with_fine_bits_adds_the_full_fine_code():
    assert strobe.basis_codes(7, 3) == [0, 1, 2, 4, 7, 8, 16, 32, 64]
    assert strobe.basis_codes(7, 0) == BASIS


def test_fine_polynomial_predicts_a_bending_line_exactly():
    delay_of = {code: bending_line(code) for code in strobe.basis_codes(7, 3)}
    predicted = strobe.superpose(delay_of, fine_bits=3)
    assert predicted == pytest.approx([bending_line(code) for code in range(128)], abs=1e-6)


def test_plain_superposition_misses_the_bend():
    delay_of = {code: bending_line(code) for code in BASIS}
    predicted = strobe.superpose(delay_of)
    # seven units together give 104.3 ps against 16.7 + 32.8 + 63.2 ps
    assert predicted[7] - bending_line(7) == pytest.approx(8.4)


def test_fine_bits_need_the_full_fine_code():
    delay_of = {code: bending_line(code) for code in BASIS}
    with pytest.raises(ValueError):
        strobe.superpose(delay_of, fine_bits=3)


def test_delay_table_with_fine_bits(tmp_path):
    codes = sorted(strobe.basis_codes(7, 3) + [37, 91, 127])
    path = write_measured(tmp_path / "measured.txt", codes, bending_line)
    _, plain = strobe.delay_table(path)
    _, grown = strobe.delay_table(path, fine_bits=3)
    assert grown["prediction_error_ps"] == pytest.approx(0.0, abs=1e-6)
    assert grown["check_codes"] == 3
    # code 7 counts as a check without the fine model, and the bend shows at 7 and 127
    assert plain["check_codes"] == 4
    assert plain["prediction_error_ps"] == pytest.approx(8.4)


def test_table_command_takes_the_fine_bits(tmp_path):
    codes = sorted(strobe.basis_codes(7, 3) + [37, 91, 127])
    measured = write_measured(tmp_path / "measured.txt", codes, bending_line)
    out = tmp_path / "table.txt"
    result = subprocess.run([sys.executable, "-m", "model.strobe", "table", str(measured), str(out), "3"],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    assert "check_codes = 3" in result.stdout
    assert strobe.load_delay_table(out)[127] * 1e-12 == pytest.approx(bending_line(127) * 1e-12, abs=1e-15)


# coarse bits of a ladder

def ladder_line(code):
    # leaving the first cell costs 2 ps more than passing any other
    coarse = code >> 3
    return bending_line(code) + (2.0 if coarse > 0 else 0.0)


def test_ladder_model_takes_the_first_cell_apart():
    delay_of = {code: ladder_line(code) for code in strobe.basis_codes(7, 3)}
    predicted = strobe.superpose(delay_of, fine_bits=3)
    assert predicted == pytest.approx([ladder_line(code) for code in range(128)], abs=1e-6)


def test_plain_superposition_counts_the_first_cell_once_a_bit():
    delay_of = {code: ladder_line(code) for code in BASIS + [7]}
    plain = strobe.superpose(delay_of)
    # code 120 sets four coarse bits and pays the first cell four times
    assert plain[120] - ladder_line(120) == pytest.approx(6.0)


@pytest.mark.parametrize("first", [3.0, -3.0])
def test_ladder_fit_of_the_first_cell_either_sign(first):
    def line(code):
        return bending_line(code) + (first if code >> 3 else 0.0)
    delay_of = {code: line(code) for code in strobe.basis_codes(7, 3)}
    coarse = strobe.ladder_delay(delay_of, 7, 3)
    assert coarse[1] == pytest.approx(135.0 + first)
    assert coarse[15] == pytest.approx(15 * 135.0 + first)


# skew between the nearest and the farthest receiver

def skew_tables(tmp_path, far_rows, near_rows):
    return (write_table(tmp_path / "far.txt", far_rows), write_table(tmp_path / "near.txt", near_rows))


def test_skew_of_a_known_pair(tmp_path):
    near = [(0, 300, 290, 310, 320), (8, 400, 390, 410, 420)]
    far = [(0, 306, 290, 313, 320), (8, 405, 390, 412, 420)]
    figures = strobe.pin_skew(*skew_tables(tmp_path, far, near))
    assert figures["skew_ps"] == pytest.approx(6.0)
    assert figures["skew_signed_ps"] == pytest.approx(6.0)


@pytest.mark.parametrize("ck, ckb, worst", [(3.0, -9.0, -9.0), (-9.0, 3.0, -9.0), (9.0, -3.0, 9.0)])
def test_skew_takes_the_worse_sampling_edge_either_sign(tmp_path, ck, ckb, worst):
    near = [(0, 300, 290, 310, 320), (8, 400, 390, 410, 420)]
    far = [(0, 300 + ck, 290, 310 + ckb, 320), (8, 400, 390, 410, 420)]
    figures = strobe.pin_skew(*skew_tables(tmp_path, far, near))
    assert figures["skew_signed_ps"] == pytest.approx(worst)
    assert figures["skew_ps"] == pytest.approx(abs(worst))


def test_skew_ignores_the_falling_edges(tmp_path):
    near = [(0, 300, 290, 310, 320), (8, 400, 390, 410, 420)]
    far = [(0, 302, 350, 311, 250), (8, 401, 390, 410, 420)]
    assert strobe.pin_skew(*skew_tables(tmp_path, far, near))["skew_ps"] == pytest.approx(2.0)


def test_skew_fails_on_other_codes(tmp_path):
    near = [(0, 300, 290, 310, 320), (8, 400, 390, 410, 420)]
    far = [(0, 300, 290, 310, 320), (16, 400, 390, 410, 420)]
    with pytest.raises(ValueError):
        strobe.pin_skew(*skew_tables(tmp_path, far, near))


def test_skew_command_fails_without_the_near_table(tmp_path):
    far = write_table(tmp_path / "far.txt", [(0, 300, 290, 310, 320), (8, 400, 390, 410, 420)])
    result = subprocess.run([sys.executable, "-m", "model.strobe", "skew", str(far), str(tmp_path / "near.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0

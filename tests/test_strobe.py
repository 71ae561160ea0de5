import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import strobe

ROOT = Path(__file__).resolve().parent.parent


def write_table(path, rows):
    lines = ["# code ck_rise_ps ck_fall_ps ckb_rise_ps ckb_fall_ps"]
    lines += [" ".join(str(value) for value in row) for row in rows]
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
    assert figures["duty_error_ps"] == pytest.approx(10.0)
    assert figures["skew_ps"] == pytest.approx(6.0)


def test_summary_flags_a_non_monotonic_column(tmp_path):
    rows = [(0, 100, 100, 100, 100), (1, 120, 120, 120, 120), (2, 140, 140, 110, 140)]
    figures = strobe.summary(write_table(tmp_path / "table.txt", rows))
    assert figures["monotonic"] == 0
    assert figures["worst_step_ps"] == pytest.approx(20.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        strobe.load_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "0 1 2 3\n1 2 3 4\n",
    "0 1 2 3 4\n1 2 x 4 5\n",
    "0 1 2 3 4\n1 2 nan 4 5\n",
    "1 1 2 3 4\n0 2 3 4 5\n",
    "0 1 2 3 4\n",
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

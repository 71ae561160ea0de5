import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import terminator

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def leg_sweep(pullup_slope, pulldown_slope, pullup_ohm=100.0, pulldown_ohm=100.0):
    pad = np.linspace(0.0, VDD, 201)
    half = VDD / 2
    pullup = pullup_ohm * (1 + pullup_slope * (pad - half) / half)
    pulldown = pulldown_ohm * (1 + pulldown_slope * (pad - half) / half)
    return np.column_stack([pad, (VDD - pad) / pullup, pad / np.where(pad > 0, pulldown, 1.0)])


# table reading
def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        terminator.read_table(tmp_path / "absent.dat", 3)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("v pullup pulldown\n0.0 1e-3 0.0\n0.1 oops 1e-3\n")
    with pytest.raises(ValueError):
        terminator.read_table(path, 3)


def test_short_line_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("v pullup pulldown\n0.0 1e-3 0.0\n0.1 1e-3\n")
    with pytest.raises(ValueError):
        terminator.read_table(path, 3)


def test_nan_fails(tmp_path):
    path = write_table(tmp_path / "nan.dat", ["v", "a", "b"], [[0, 1, 2], [1, float("nan"), 2]])
    with pytest.raises(ValueError):
        terminator.read_table(path, 3)


# DC figures
def test_ideal_legs_give_fifty_ohm():
    figures = terminator.dc_figures(leg_sweep(0.0, 0.0), VDD)
    assert figures["term_ohm"] == pytest.approx(50.0, rel=1e-3)
    assert figures["pullup_ohm"] == pytest.approx(100.0, rel=1e-6)
    assert figures["pulldown_ohm"] == pytest.approx(100.0, rel=1e-6)
    assert figures["pullup_dev_pct"] == pytest.approx(0.0, abs=1e-6)


def test_unequal_legs_keep_their_names():
    figures = terminator.dc_figures(leg_sweep(0.0, 0.0, pullup_ohm=80.0, pulldown_ohm=120.0), VDD)
    assert figures["pullup_ohm"] == pytest.approx(80.0, rel=1e-6)
    assert figures["pulldown_ohm"] == pytest.approx(120.0, rel=1e-6)
    assert figures["term_ohm"] == pytest.approx(48.0, rel=1e-3)


def test_deviation_known_answer_both_orders():
    # slope 0.1 over half of VDDQ reaches 6 % at 20 % and 80 % of VDDQ
    figures = terminator.dc_figures(leg_sweep(0.1, 0.05), VDD)
    assert figures["pullup_dev_pct"] == pytest.approx(6.0, rel=1e-3)
    assert figures["pulldown_dev_pct"] == pytest.approx(3.0, rel=1e-3)
    swapped = terminator.dc_figures(leg_sweep(0.05, -0.1), VDD)
    assert swapped["pullup_dev_pct"] == pytest.approx(3.0, rel=1e-3)
    assert swapped["pulldown_dev_pct"] == pytest.approx(6.0, rel=1e-3)


def test_reversed_current_sign_fails():
    table = leg_sweep(0.0, 0.0)
    table[:, 1:] *= -1
    with pytest.raises(ValueError):
        terminator.dc_figures(table, VDD)


def test_narrow_sweep_fails():
    table = leg_sweep(0.0, 0.0)
    inside = (table[:, 0] > 0.5) & (table[:, 0] < 1.6)
    with pytest.raises(ValueError):
        terminator.dc_figures(table[inside], VDD)


# return loss
def test_return_loss_known_answer():
    # 100 ohm against 50 ohm reflects a third, 9.54 dB
    assert terminator.return_loss_db(np.array([100.0 + 0j]))[0] == pytest.approx(9.542, abs=1e-3)
    assert terminator.return_loss_db(np.array([25.0 + 0j]))[0] == pytest.approx(9.542, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_return_loss_picks_lowest(order):
    frequency = np.linspace(50e6, 800e6, 4)
    impedance = np.array([50.0 + 2j, 100.0, 60.0, 52.0])[::order]
    table = np.column_stack([frequency, impedance.real, impedance.imag])
    figures = terminator.worst_return_loss(table, 50e6, 800e6)
    assert figures["return_loss_db"] == pytest.approx(9.542, abs=1e-3)
    expected = 1 if order == 1 else 2
    assert figures["return_loss_freq_mhz"] == pytest.approx(frequency[expected] / 1e6)


def test_return_loss_band_not_covered_fails():
    table = np.column_stack([np.linspace(50e6, 400e6, 5), np.full(5, 50.0), np.zeros(5)])
    with pytest.raises(ValueError):
        terminator.worst_return_loss(table, 50e6, 800e6)


# glitch
def glitch_wave(first, second):
    time = np.arange(0, 40e-9, 10e-12)
    voltage = np.full_like(time, 1.2)
    voltage[(time >= 10e-9) & (time < 10.2e-9)] += first
    voltage[(time >= 25e-9) & (time < 25.2e-9)] += second
    return time, voltage


@pytest.mark.parametrize("first, second", [(0.020, -0.035), (-0.035, 0.020)])
def test_glitch_picks_largest_either_sign(first, second):
    time, voltage = glitch_wave(first, second)
    movement, event = terminator.worst_glitch(time, voltage, [10e-9, 25e-9], 0.5e-9, 5e-9)
    assert movement == pytest.approx(0.035, rel=1e-6)
    assert event == pytest.approx(10e-9 if abs(first) > abs(second) else 25e-9)


def test_glitch_event_outside_fails():
    time, voltage = glitch_wave(0.01, 0.01)
    with pytest.raises(ValueError):
        terminator.worst_glitch(time, voltage, [38e-9], 0.5e-9, 5e-9)


def test_glitch_without_events_fails():
    with pytest.raises(ValueError):
        terminator.parse_events(" , ")


# start-up
def test_settle_time_of_exponential():
    time = np.linspace(0, 200e-9, 20001)
    voltage = 0.9 * (1 - np.exp(-time / 10e-9))
    settle = terminator.settle_time(time, voltage, 0.9, 2e-3, 200e-9)
    assert settle == pytest.approx(10e-9 * np.log(0.9 / 2e-3), rel=1e-3)


def test_never_settling_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        terminator.settle_time(time, time * 1e7, 0.9, 2e-3, 100e-9)


# code sweep
def test_target_code_known_answer():
    codes = np.arange(32)
    conductance = (68 + 2 * codes) / 9400.0
    assert terminator.target_code(codes, 1 / conductance, 100.0) == pytest.approx(13.0, abs=1e-9)
    assert terminator.target_code(codes, 1 / conductance, 9400.0 / 80) == pytest.approx(6.0, abs=1e-9)


def test_target_code_out_of_range_fails():
    codes = np.arange(32)
    with pytest.raises(ValueError):
        terminator.target_code(codes, 9400.0 / (68 + 2 * codes), 50.0)


def test_target_code_rising_resistance_fails():
    codes = np.arange(32)
    with pytest.raises(ValueError):
        terminator.target_code(codes, 9400.0 / (130 - 2 * codes), 100.0)


# unit spread
def spread_samples(units, merged_scale=1.0, count=4000):
    generator = np.random.default_rng(7)
    unit = 1e-4
    single = unit * (1 + 0.02 * generator.standard_normal(count))
    separate = unit * (units + 0.02 * generator.standard_normal((count, units)).sum(axis=1))
    merged = units * unit * (1 + merged_scale * 0.02 / np.sqrt(units) * generator.standard_normal(count))
    return single, separate, merged


def test_unit_spread_known_answer():
    figures = terminator.unit_spread(*spread_samples(8), 8)
    assert figures["unit_sigma_pct"] == pytest.approx(2.0, rel=0.05)
    assert figures["separate_sigma_pct"] == pytest.approx(2.0 / np.sqrt(8), rel=0.05)
    assert figures["merged_to_separate_sigma"] == pytest.approx(1.0, rel=0.08)
    assert figures["merged_to_separate_mean"] == pytest.approx(1.0, rel=1e-3)
    assert figures["separate_to_unit_mean"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_unit_spread_catches_a_wrong_merge(scale):
    # a merged instance that kept one unit's spread, or half the right one, is a factor of 2 off
    figures = terminator.unit_spread(*spread_samples(4, scale), 4)
    assert figures["merged_to_separate_sigma"] == pytest.approx(scale, rel=0.08)


def test_unit_spread_sign_of_current_does_not_matter():
    single, separate, merged = spread_samples(8)
    figures = terminator.unit_spread(-single, -separate, -merged, 8)
    assert figures["separate_sigma_pct"] == pytest.approx(2.0 / np.sqrt(8), rel=0.05)


def test_unit_spread_uneven_groups_fail():
    single, separate, merged = spread_samples(8)
    with pytest.raises(ValueError):
        terminator.unit_spread(single, separate[:-1], merged, 8)


def test_unit_spread_too_few_samples_fail():
    single, separate, merged = spread_samples(8, count=5)
    with pytest.raises(ValueError):
        terminator.unit_spread(single, separate, merged, 8)


def test_unit_spread_command_line(tmp_path):
    single, separate, merged = spread_samples(8, count=200)
    rows = np.column_stack([np.arange(200), single, separate, merged])
    path = write_table(tmp_path / "spread.dat", ["sample", "single", "separate", "merged"], rows)
    output = subprocess.run([sys.executable, "-m", "model.terminator", "spread", str(path), "8"],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert "merged_to_separate_sigma = " in output
    path.write_text("sample single separate merged\n0 1e-4 8e-4\n")
    result = subprocess.run([sys.executable, "-m", "model.terminator", "spread", str(path), "8"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


# command line
def test_command_line_reports_figures(tmp_path):
    path = write_table(tmp_path / "dc.dat", ["v", "pullup", "pulldown"], leg_sweep(0.0, 0.0))
    output = subprocess.run([sys.executable, "-m", "model.terminator", "dc", str(path), str(VDD)],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert "term_ohm = 50" in output


def test_command_line_garbled_input_exits_nonzero(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("v pullup pulldown\nnot a number\n")
    result = subprocess.run([sys.executable, "-m", "model.terminator", "dc", str(path), str(VDD)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


# board channel of the glitch bench

def channel_script(root, call):
    # A root without spice/levels/channel.spice stands for a clone whose ladder was never written
    return (f'source {{{ROOT / "benches" / "lib" / "terminator.tcl"}}}\n'
            f'proc spice::root {{}} {{ return {{{root}}} }}\n'
            f'if {{[catch {{{call}}} result]}} {{ puts "error: $result" }} else {{ puts "result: $result" }}\n')


def run_tcl(script, workdir):
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": "/nonexistent", "EPIDOT_WORKDIR": str(workdir)}
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, env=environment)
    assert run.returncode == 0, run.stderr
    return run.stdout.strip()


def test_channel_is_the_project_ladder(tmp_path):
    output = run_tcl(channel_script(ROOT, "term::channel near pad"), tmp_path)
    assert output.startswith("result: ")
    assert str(ROOT / "spice" / "levels" / "channel.spice") in output
    assert "Xchannel near pad channel" in output
    assert "Tchannel" not in output


def test_missing_channel_ladder_fails(tmp_path):
    output = run_tcl(channel_script(tmp_path, "term::channel near pad"), tmp_path / "work")
    assert output.startswith("error: no channel ladder")


def test_glitch_bench_fails_without_the_channel_ladder(tmp_path):
    output = run_tcl(channel_script(tmp_path, "term::glitch 12 12"), tmp_path / "work")
    assert output.startswith("error: no channel ladder")
    assert not list((tmp_path / "work").glob("*.sp"))

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import calibration

ROOT = Path(__file__).resolve().parents[1]
CODES = np.arange(32)


def replica_sweep(target_code, vdd=1.8):
    """Half-leg replicas carrying VREF/200 ohm, with codes 0..31 spanning 0.72 to 1.38 of the conductance."""
    conductance = 0.72 + CODES * 0.66 / 31
    resistance = 200.0 * (0.72 + target_code * 0.66 / 31) / conductance
    vref = np.full(32, vdd / 2)
    current = vref / 200.0
    return current * resistance, vdd - current * resistance, vref


def write_sweep(path, vpd, vpu, vref, header=True):
    lines = ["code vpd vpu vref"] if header else []
    lines += [f"{code} {vpd[code]:.6f} {vpu[code]:.6f} {vref[code]:.6f}" for code in range(32)]
    path.write_text("\n".join(lines) + "\n")
    return path


# decisions and held codes

def test_known_crossing_holds_the_code_below_it():
    vpd, vpu, vref = replica_sweep(13.4)
    result = calibration.calibrate(vpd, vpu, vref, 0.0, 0.0)
    assert result["pd_crossing"] == pytest.approx(13.4, abs=0.02)
    assert result["pu_crossing"] == pytest.approx(13.4, abs=0.02)
    assert list(result["pd_decision"]) == [1] * 14 + [0] * 18
    assert list(result["pu_decision"]) == [0] * 14 + [1] * 18
    assert (result["pd_held"], result["pu_held"]) == (13, 13)
    assert not result["pd_fail"] and not result["pu_fail"]


def test_ends_of_the_range_hold_near_four_and_twenty_seven():
    vpd, vpu, vref = replica_sweep(4.3)
    assert calibration.calibrate(vpd, vpu, vref, 0.0, 0.0)["pd_held"] == 4
    vpd, vpu, vref = replica_sweep(27.6)
    assert calibration.calibrate(vpd, vpu, vref, 0.0, 0.0)["pu_held"] == 27


def test_offset_moves_the_crossing_the_right_way():
    vpd, vpu, vref = replica_sweep(13.5)
    slope = abs(vpd[14] - vpd[13])
    result = calibration.calibrate(vpd, vpu, vref, slope, slope)
    # a positive offset needs a higher node, so pull-down stops earlier and pull-up goes further
    assert result["pd_crossing"] == pytest.approx(12.5, abs=0.1)
    assert result["pu_crossing"] == pytest.approx(14.5, abs=0.1)
    assert (result["pd_held"], result["pu_held"]) == (12, 14)


def test_swapped_sign_is_refused():
    vpd, vpu, vref = replica_sweep(13.4)
    with pytest.raises(ValueError, match="pull-up"):
        calibration.calibrate(vpd, vpd, vref, 0.0, 0.0)
    with pytest.raises(ValueError, match="pull-down"):
        calibration.calibrate(vpu, vpu, vref, 0.0, 0.0)


def test_target_beyond_the_top_holds_code_31_as_a_failure():
    vpd, vpu, vref = replica_sweep(33.0)
    result = calibration.calibrate(vpd, vpu, vref, 0.0, 0.0)
    assert (result["pd_held"], result["pd_fail"]) == (31, True)
    assert (result["pu_held"], result["pu_fail"]) == (31, True)


# selector

def test_two_code_dither_holds_the_up_code():
    steps = np.where(CODES <= 9, 1, -1)
    held, decisions, failed = calibration.settle(steps)
    assert (held, failed) == (9, False)
    # 16 down to 9, then 10, 9 complete the window
    assert decisions == 10


def test_three_code_dither_holds_the_centre():
    sequence = iter([1, 1, -1, -1, 1, 1, -1, -1])
    steps_seen = []

    class Metastable:
        def __getitem__(self, code):
            step = next(sequence)
            steps_seen.append((code, step))
            return step

    held, decisions, failed = calibration.settle(Metastable())
    assert (held, failed) == (17, False)
    assert [code for code, _ in steps_seen] == [16, 17, 18, 17, 16]


def test_end_code_held_after_two_decisions_out_of_range():
    held, decisions, failed = calibration.settle(np.full(32, -1))
    assert (held, decisions, failed) == (0, 18, True)


def test_lock_takes_the_slower_loop_in_either_order():
    assert calibration.lock_cycles(10, 6) == calibration.START_WAIT + 40
    assert calibration.lock_cycles(6, 10) == calibration.START_WAIT + 42
    assert calibration.lock_cycles(None, 6) is None


# inputs

def test_command_writes_tables_and_prints_held_codes(tmp_path):
    sweep = write_sweep(tmp_path / "sweep.txt", *replica_sweep(13.4))
    run = subprocess.run([sys.executable, "-m", "model.calibration", "tables", str(sweep), "--offset-pd", "0",
                          "--offset-pu", "0", "--out", str(tmp_path / "tables")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "pd_held = 13" in run.stdout and "pu_held = 13" in run.stdout
    assert f"lock_cycles = {calibration.START_WAIT + 26}" in run.stdout
    bits = [line for line in (tmp_path / "tables" / "pd_decisions.mem").read_text().splitlines()
            if not line.startswith("//")]
    assert bits == ["1"] * 14 + ["0"] * 18


def test_command_takes_small_negative_offsets(tmp_path):
    # the bench passes offsets as "--offset-pd=-6.2e-05", the form that a small negative figure prints in
    sweep = write_sweep(tmp_path / "sweep.txt", *replica_sweep(13.4))
    run = subprocess.run([sys.executable, "-m", "model.calibration", "tables", str(sweep), "--offset-pd=-6.2e-05",
                          "--offset-pu=-6.2e-05", "--out", str(tmp_path / "tables")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "pd_held = 13" in run.stdout and "pu_held = 13" in run.stdout


def test_missing_sweep_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "model.calibration", "tables", str(tmp_path / "none.txt"), "--offset-pd", "0",
                          "--offset-pu", "0", "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0


@pytest.mark.parametrize("damage", ["garbled", "short", "nan", "twice", "columns"])
def test_damaged_sweep_fails(tmp_path, damage):
    path = write_sweep(tmp_path / "sweep.txt", *replica_sweep(13.4))
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[5] = "4 0.91x 0.89 0.9"
    elif damage == "short":
        del lines[20]
    elif damage == "nan":
        lines[5] = "4 nan 0.89 0.9"
    elif damage == "twice":
        lines[5] = lines[6]
    elif damage == "columns":
        lines[5] = "4 0.91 0.89"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        calibration.read_sweep(path)


def test_non_finite_offset_fails():
    vpd, vpu, vref = replica_sweep(13.4)
    with pytest.raises(ValueError):
        calibration.calibrate(vpd, vpu, vref, float("nan"), 0.0)


# VREF start-up

def write_vref(path, time, vref, half):
    lines = ["time v(vref) vhalf current"]
    lines += [f"{t:.6e} {v:.6e} {h:.6e} 1e-5" for t, v, h in zip(time, vref, half)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_vref_ready_after_a_known_time_constant(tmp_path):
    time = np.linspace(0, 200e-9, 4001)
    half = np.full_like(time, 0.9)
    for tau in (10e-9, 20e-9):
        vref = 0.9 * (1 - np.exp(-time / tau))
        ready = calibration.vref_ready(time, vref, half, 2e-3, 200e-9)
        assert ready == pytest.approx(tau * np.log(450), abs=0.1e-9)
    # a reference that overshoots from above settles just as late
    vref = 0.9 * (1 + np.exp(-time / 10e-9))
    assert calibration.vref_ready(time, vref, half, 2e-3, 200e-9) == pytest.approx(61.1e-9, abs=0.1e-9)

    data = write_vref(tmp_path / "vref.dat", time, 0.9 * (1 - np.exp(-time / 10e-9)), half)
    run = subprocess.run([sys.executable, "-m", "model.calibration", "vref", str(data), "--tolerance", "2e-3",
                          "--until", "200e-9"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "vref_ready_ns = 61.1" in run.stdout


def test_vref_that_never_settles_fails():
    time = np.linspace(0, 100e-9, 2001)
    half = np.full_like(time, 0.9)
    with pytest.raises(ValueError):
        calibration.vref_ready(time, 0.9 * (1 - np.exp(-time / 40e-9)), half, 2e-3, 100e-9)
    with pytest.raises(ValueError):
        calibration.vref_ready(time, half, half, 2e-3, 200e-9)


@pytest.mark.parametrize("damage", ["missing", "garbled", "header"])
def test_damaged_vref_data_fails(tmp_path, damage):
    time = np.linspace(0, 100e-9, 101)
    path = write_vref(tmp_path / "vref.dat", time, np.full_like(time, 0.9), np.full_like(time, 0.9))
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[7] = "7e-10 0.9x 0.9 1e-5"
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    run = subprocess.run([sys.executable, "-m", "model.calibration", "vref", str(path), "--tolerance", "2e-3",
                          "--until", "100e-9"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import rx

ROOT = Path(__file__).resolve().parent.parent


def write_trips(path, volts, common=1.3):
    lines = ["# sample inp_volts inn_volts"]
    lines += [f"{index} {common + value / 2.0} {common - value / 2.0}" for index, value in enumerate(volts)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "model.rx", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


# known answers

def test_sigma_of_three_samples():
    # -2, 0 and +2 mV have a sample standard deviation of exactly 2 mV
    assert rx.offset_sigma([-2.0, 0.0, 2.0]) == pytest.approx(2.0)


def test_sigma_uses_millivolts_from_volts(tmp_path):
    path = write_trips(tmp_path / "trips.txt", [-0.004, 0.0, 0.004])
    offsets = rx.load_trips(path)
    assert offsets == pytest.approx([-4.0, 0.0, 4.0])
    assert rx.offset_sigma(offsets) == pytest.approx(4.0)


def test_offset_is_inp_minus_inn(tmp_path):
    path = tmp_path / "trips.txt"
    path.write_text("0 1.302 1.300\n1 1.301 1.300\n2 1.303 1.300\n")
    assert rx.load_trips(path) == pytest.approx([2.0, 1.0, 3.0])
    path.write_text("0 1.300 1.302\n1 1.300 1.301\n2 1.300 1.303\n")
    assert rx.load_trips(path) == pytest.approx([-2.0, -1.0, -3.0])


def test_mean_keeps_its_sign():
    assert rx.offset_mean([1.0, 2.0, 3.0]) == pytest.approx(2.0)
    assert rx.offset_mean([-1.0, -2.0, -3.0]) == pytest.approx(-2.0)


def test_sigma_of_a_large_gaussian_set():
    values = np.random.default_rng(3).normal(0.5, 3.0, 4000)
    assert rx.offset_sigma(values) == pytest.approx(3.0, rel=0.05)


def test_sigma_ignores_a_common_shift():
    values = [-3.0, -1.0, 0.5, 2.0, 4.5]
    assert rx.offset_sigma(values) == pytest.approx(rx.offset_sigma([value + 7.0 for value in values]))


def test_command_prints_figures(tmp_path):
    path = write_trips(tmp_path / "trips.txt", [-0.002, 0.0, 0.002])
    result = run("offset", str(path))
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(figures["slicer_offset_sigma_mv"]) == pytest.approx(2.0)
    assert float(figures["slicer_offset_mean_mv"]) == pytest.approx(0.0, abs=1e-9)
    assert int(figures["slicer_offset_samples"]) == 3


# inputs that must fail

def test_missing_file_fails(tmp_path):
    result = run("offset", str(tmp_path / "absent.txt"))
    assert result.returncode != 0


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "trips.txt"
    path.write_text("0 1.3 1.299\n1 1.3 1.298 extra\n2 1.3 1.297\n")
    with pytest.raises(ValueError):
        rx.load_trips(path)
    assert run("offset", str(path)).returncode != 0


def test_word_in_place_of_number_fails(tmp_path):
    path = tmp_path / "trips.txt"
    path.write_text("0 1.3 1.299\n1 1.3 failed\n2 1.3 1.297\n")
    with pytest.raises(ValueError):
        rx.load_trips(path)


def test_not_a_number_fails(tmp_path):
    path = write_trips(tmp_path / "trips.txt", [0.001, math.nan, 0.002])
    with pytest.raises(ValueError):
        rx.load_trips(path)


def test_too_few_samples_fail(tmp_path):
    path = write_trips(tmp_path / "trips.txt", [0.001, 0.002])
    with pytest.raises(ValueError):
        rx.load_trips(path)
    assert run("offset", str(path)).returncode != 0


def test_empty_file_fails(tmp_path):
    path = tmp_path / "trips.txt"
    path.write_text("# sample inp_volts inn_volts\n")
    assert run("offset", str(path)).returncode != 0


def test_wrong_command_fails():
    assert run("sigma").returncode != 0

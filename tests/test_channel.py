"""Tests of the board trace model and its generated SPICE ladder."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import channel, measure
LADDER_FILE = os.path.join(ROOT, "spice", "levels", "channel.spice")

# Pulse bench: 1 V, 625 ps at half height, 150 ps linear edges, 50 ohm at both ends
PULSE_START = 100e-12
PULSE_EDGE = 150e-12
PULSE_WIDTH = 625e-12
SPACING = 1e-12
RECORD = 2 ** 15
STOP = 12e-9


def pulse_source(times):
    corners = [0, PULSE_START, PULSE_START + PULSE_EDGE, PULSE_START + PULSE_WIDTH,
               PULSE_START + PULSE_WIDTH + PULSE_EDGE, 1.0]
    return np.interp(times, corners, [0, 0, 1, 1, 0, 0])


def run_ngspice(deck, folder):
    """Runs a deck in folder with one thread and returns its log, failing on any fault."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise RuntimeError("ngspice not found on PATH")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    with open(os.path.join(folder, "pulse.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run([executable, "-b", "pulse.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"error|singular|timestep too small", log, re.IGNORECASE):
        raise RuntimeError(f"ngspice failed:\n{log[-2000:]}")
    return log


def pulse_deck():
    return "\n".join([
        "* channel pulse response",
        f".include {LADDER_FILE}",
        "Vsource source 0 pwl(0 0 {:g} 0 {:g} 1 {:g} 1 {:g} 0)".format(
            PULSE_START, PULSE_START + PULSE_EDGE, PULSE_START + PULSE_WIDTH,
            PULSE_START + PULSE_WIDTH + PULSE_EDGE),
        "Rsource source near 50",
        "Xchannel near far channel",
        "Rload far 0 50",
        ".control",
        f"tran {SPACING:g} {STOP:g} 0 {SPACING:g}",
        "wrdata pulse.txt v(far)",
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def ngspice_pulse(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("channel"))
    run_ngspice(pulse_deck(), folder)
    return measure.read_vector(os.path.join(folder, "pulse.txt"))


def model_pulse(s21):
    times = np.arange(RECORD) * SPACING
    return times, channel.pulse_response(s21, pulse_source(times), SPACING)


# Loss and impedance

def test_ladder_loss_at_800mhz():
    assert abs(channel.loss_db(channel.ladder_s21(800e6))[0] - 4.0) < 0.1


def test_ladder_impedance_at_800mhz():
    assert abs(np.abs(channel.ladder_impedance(800e6))[0] - 50) < 2
    assert abs(np.abs(channel.characteristic_impedance(800e6))[0] - 50) < 2


def test_ladder_delay():
    delay = channel.phase_delay(channel.ladder_s21, 800e6)
    assert abs(delay - 1.7e-9) < 0.05e-9


def test_loss_follows_root_plus_linear_law():
    # The law is written out here again so that a slip in the module's own copy shows
    def law(f):
        resistance = channel.R0 + channel.SKIN * np.sqrt(f)
        conductance = 2 * np.pi * f * channel.C * channel.LOSS_TANGENT
        return 8.686 * channel.LENGTH * (resistance / 100 + conductance * 25)

    assert law(800e6) == pytest.approx(4.0, abs=0.1)
    for frequency in (400e6, 1.6e9):
        assert abs(channel.loss_db(channel.ladder_s21(frequency))[0] - law(frequency)) < 0.2
    rise = channel.loss_db(channel.ladder_s21([800e6, 1.6e9]))
    assert abs((rise[1] - rise[0]) - (law(1.6e9) - law(800e6))) < 0.15


def test_branches_follow_their_laws():
    grid = np.geomspace(*channel.FIT_BAND, 50)
    resistance = channel.series_impedance(grid).real
    conductance = channel.shunt_admittance(grid).real
    assert np.all(np.abs(resistance / channel.resistance(grid) - 1) < 0.05)
    assert np.all(np.abs(conductance / channel.conductance(grid) - 1) < 0.05)


def test_ladder_tracks_distributed_line():
    grid = np.linspace(50e6, 1.6e9, 40)
    difference = channel.loss_db(channel.ladder_s21(grid)) - channel.loss_db(channel.distributed_s21(grid))
    assert np.max(np.abs(difference)) < 0.1

    _, ladder = model_pulse(channel.ladder_s21)
    _, line = model_pulse(channel.distributed_s21)
    assert np.max(np.abs(ladder - line)) < 0.06 * line.max()


# Generated netlist

def test_generated_file_is_current():
    with open(LADDER_FILE) as handle:
        text = handle.read()
    assert text == channel.netlist(), "rerun: " + channel.GENERATOR
    assert "Generated file, do not edit" in text.splitlines()[0]
    assert channel.GENERATOR in text.splitlines()[1]


def test_netlist_element_count():
    text = channel.netlist()
    bodies = dict(re.findall(r"^\.subckt (\w+).*?\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL))
    devices = {name: len(re.findall(r"^[RLC]\w* ", body, re.MULTILINE)) for name, body in bodies.items()}
    series = len(re.findall(r"^Xseries\d+ ", bodies["channel"], re.MULTILINE))
    shunts = len(re.findall(r"^Xshunt\d+ ", bodies["channel"], re.MULTILINE))
    assert (series, shunts) == (channel.SECTIONS, channel.SECTIONS + 1)
    assert devices["channel_series"] == 8 and devices["channel_shunt"] == 7
    assert series * 8 + shunts * 7 == channel.report()["elements"]


# Transient against the FFT of S21

def test_ngspice_pulse_matches_fft_of_s21(ngspice_pulse):
    # Both sides compute the same network, so what is left is ngspice's integration error at a 1 ps
    # step and the 8 digits of wrdata, under 0.1 % of the peak when tried. A 1 % bound stays clear of
    # that, and a ladder one section short (28 ps early on a 150 ps edge) misses it several times over.
    t, v = ngspice_pulse
    times, expected = model_pulse(channel.ladder_s21)
    window = times <= STOP
    simulated = measure.interpolate(t, v, times[window])
    peak = expected.max()
    assert 0.3 < peak < 0.5
    assert np.max(np.abs(simulated - expected[window])) < 0.01 * peak

    def one_section_short(f):
        return channel.abcd_s21(np.linalg.matrix_power(channel.section_abcd(f), channel.SECTIONS - 1))

    _, short = model_pulse(one_section_short)
    assert np.max(np.abs(simulated - short[window])) > 0.03 * peak


def test_fft_record_is_long_enough():
    _, response = model_pulse(channel.ladder_s21)
    assert np.max(np.abs(response[-RECORD // 4:])) < 1e-3 * response.max()


def test_pulse_check_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError):
        run_ngspice(pulse_deck(), str(tmp_path))


def test_pulse_check_fails_on_unreadable_output(tmp_path):
    (tmp_path / "pulse.txt").write_text("0 0\n1e-12 0.001\nngspice: no such vector\n")
    with pytest.raises(ValueError):
        measure.read_vector(str(tmp_path / "pulse.txt"))
    with pytest.raises(OSError):
        measure.read_vector(str(tmp_path / "absent.txt"))


# Bad input

@pytest.mark.parametrize("frequency", [0.0, -1e9, float("nan"), float("inf"), []])
def test_bad_frequency_is_refused(frequency):
    with pytest.raises(ValueError):
        channel.ladder_s21(frequency)


@pytest.mark.parametrize("sections", [0, -3, 2.5, True, "60"])
def test_bad_section_count_is_refused(sections):
    with pytest.raises(ValueError):
        channel.ladder_s21(800e6, sections)
    with pytest.raises(ValueError):
        channel.netlist(sections)


def test_command_line(tmp_path):
    target = tmp_path / "channel.spice"
    result = subprocess.run([sys.executable, "-m", "model.channel", "--write", str(target)], cwd=ROOT)
    assert result.returncode == 0 and target.read_text() == channel.netlist()

    assert subprocess.run([sys.executable, "-m", "model.channel"], cwd=ROOT,
                          capture_output=True).returncode != 0
    assert subprocess.run([sys.executable, "-m", "model.channel", "--write", str(tmp_path / "none" / "x")],
                          cwd=ROOT, capture_output=True).returncode != 0
    assert subprocess.run([sys.executable, "-m", "model.channel", "--sections", "9"], cwd=ROOT,
                          capture_output=True).returncode != 0

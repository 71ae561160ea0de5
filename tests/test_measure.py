"""Tests of the PRBS7, bit comparison, sampling and eye measurement code."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import measure

UI = 625e-12
T0 = 2e-9
LOW = 0.4
HIGH = 1.2


def stream(levels, rise=0.4, fall=0.1, t0=T0):
    """Piecewise-linear NRZ record with bit k centred at t0 + k UI.

    Each change of level is a ramp centred on the bit boundary, lasting rise or fall UI.
    Two idle bits at the level of the first and last bit pad the ends.
    """
    levels = [levels[0]] + list(levels) + [levels[-1]]
    times, values = [t0 - 1.5 * UI], [levels[0]]
    for index in range(1, len(levels)):
        boundary = t0 + (index - 1.5) * UI
        span = (rise if levels[index] > levels[index - 1] else fall) * UI
        times += [boundary - span / 2, boundary + span / 2]
        values += [levels[index - 1], levels[index]]
    times.append(t0 + (len(levels) - 1.5) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def levels_of(bits):
    return [HIGH if bit else LOW for bit in bits]


@pytest.fixture
def sent():
    return measure.prbs7(127)


# PRBS7

def test_prbs7_sequence():
    bits = measure.prbs7(2 * measure.PRBS7_PERIOD + 20)
    assert "".join(map(str, bits[:20])) == "11111110000001000001"
    assert np.array_equal(bits[:127], bits[127:254])
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits)))
    assert bits[:127].sum() == 64
    assert all(bits[:127][n:n + 7].any() for n in range(121))


def test_prbs7_seed_starts_the_sequence():
    assert "".join(map(str, measure.prbs7(7, seed=0b1000101))) == "1000101"


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5])
def test_prbs7_refuses_bad_seed(seed):
    with pytest.raises(ValueError):
        measure.prbs7(10, seed)


# Bit comparison

def test_compare_counts_errors(sent):
    received = sent.copy()
    assert measure.compare(sent, received) == (0, 127)
    received[[3, 90]] ^= 1
    assert measure.compare(sent, received) == (2, 127)


def test_compare_at_offset(sent):
    late = np.concatenate([[1, 0, 1], sent])
    assert measure.compare(sent, late, offset=3) == (0, 127)
    assert measure.compare(sent, late, offset=0)[0] > 30
    assert measure.compare(sent, sent[5:], offset=-5) == (0, 122)


@pytest.mark.parametrize("received", [None, [], [0, 1, 2] * 10, [0.5] * 20, ["1"] * 20, [[0, 1]] * 10])
def test_compare_refuses_bad_bits(sent, received):
    with pytest.raises(ValueError):
        measure.compare(sent, received)


def test_compare_refuses_short_overlap(sent):
    with pytest.raises(ValueError):
        measure.compare(sent, sent[:5])
    with pytest.raises(ValueError):
        measure.compare(sent, sent, offset=125)


# Sampling

def test_sample_interpolates():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 0.2])
    assert measure.interpolate(t, v, [0.25e-9, 1.5e-9]) == pytest.approx([0.25, 0.6])
    assert list(measure.sample(t, v, [0.25e-9, 0.75e-9, 1.75e-9], 0.5)) == [0, 1, 0]


@pytest.mark.parametrize("times", [[-1e-12], [2.001e-9], [float("nan")]])
def test_sample_refuses_times_outside_record(times):
    with pytest.raises(ValueError):
        measure.sample([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.2], times, 0.5)


def test_sample_finds_one_inverted_bit(sent):
    received_levels = levels_of(sent)
    received_levels[40] = LOW if sent[40] else HIGH
    t, v = stream(received_levels)
    bits = measure.sample(t, v, T0 + np.arange(127) * UI, 0.8)
    assert measure.compare(sent, bits) == (1, 127)
    assert np.flatnonzero(bits != sent).tolist() == [40]


# Eye

def test_eye_of_known_shape(sent):
    # With vref at 75 % of the swing, a one rises through vref 0.1 UI after its leading boundary
    # (0.4 UI ramp) and falls through it 0.025 UI before its trailing boundary (0.1 UI ramp), so the
    # width is 1 - 0.1 - 0.025 = 0.875 UI. The flat tops overlap from -0.3 to +0.3 UI.
    t, v = stream(levels_of(sent), rise=0.4, fall=0.1)
    vref = LOW + 0.75 * (HIGH - LOW)
    result = measure.eye(t, v, UI, T0, 127, vref, sent)
    assert result.height_mv == pytest.approx(800, abs=0.1)
    assert result.width_ui == pytest.approx(0.875, abs=0.004)
    assert result.phase_ui == pytest.approx(0, abs=0.01)


def test_eye_width_with_low_threshold(sent):
    # At 25 % of the swing the zeros set both ends instead. The fast falling edge limits the early
    # side and the slow rising edge the late side, so the eye is open from -0.475 to +0.4 UI.
    t, v = stream(levels_of(sent), rise=0.4, fall=0.1)
    result = measure.eye(t, v, UI, T0, 127, LOW + 0.25 * (HIGH - LOW), sent)
    assert result.width_ui == pytest.approx(0.875, abs=0.004)
    assert result.height_mv == pytest.approx(800, abs=0.1)


@pytest.mark.parametrize("weak, strong", [(10, 60), (60, 10)])
def test_eye_height_takes_the_worst_bits(sent, weak, strong):
    ones = np.flatnonzero(sent == 1)
    zeros = np.flatnonzero(sent == 0)
    levels = levels_of(sent)
    levels[ones[weak]] = HIGH - 0.10
    levels[ones[strong]] = HIGH - 0.03
    levels[zeros[weak]] = LOW + 0.05
    levels[zeros[strong]] = LOW + 0.02
    t, v = stream(levels)
    result = measure.eye(t, v, UI, T0, 127, 0.8, sent)
    assert result.height_mv == pytest.approx(800 - 100 - 50, abs=0.1)


def test_eye_phase_follows_the_data(sent):
    t, v = stream(levels_of(sent), t0=T0 + 0.2 * UI)
    result = measure.eye(t, v, UI, T0, 127, 0.8, sent)
    assert result.phase_ui == pytest.approx(0.2, abs=0.01)
    assert result.height_mv == pytest.approx(800, abs=0.1)


def test_eye_closed_by_one_inverted_bit(sent):
    levels = levels_of(sent)
    levels[40] = LOW if sent[40] else HIGH
    t, v = stream(levels)
    result = measure.eye(t, v, UI, T0, 127, 0.8, sent)
    assert result.height_mv == pytest.approx(0, abs=0.1)
    assert result.width_ui == 0


def test_eye_of_inverted_signal(sent):
    t, v = stream(levels_of(1 - sent))
    result = measure.eye(t, v, UI, T0, 127, 0.8, sent)
    assert result.height_mv == pytest.approx(-800, abs=0.1)
    assert result.width_ui == 0


def test_eye_refuses_bad_input(sent):
    t, v = stream(levels_of(sent))
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, T0 - 2 * UI, 127, 0.8, sent)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, T0, 128, 0.8, sent)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, T0, 10, 0.8, np.ones(10, dtype=int))
    with pytest.raises(ValueError):
        measure.eye(t, v, -UI, T0, 127, 0.8, sent)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, T0, 127, float("nan"), sent)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, T0, 127, 0.8, sent, span=0.3)
    broken = v.copy()
    broken[50] = np.nan
    with pytest.raises(ValueError):
        measure.eye(t, broken, UI, T0, 127, 0.8, sent)


# Eye about a slicer's sampling instants

def test_clocked_eye_of_late_instants_in_an_uneven_eye(sent):
    # At 75 % of the swing the eye spans -0.4 to +0.475 UI of each bit's centre, so instants
    # 0.1 UI late sit 0.0625 UI after its centre, on the flat tops
    t, v = stream(levels_of(sent), rise=0.4, fall=0.1)
    instants = T0 + (np.arange(127) + 0.1) * UI
    result = measure.clocked_eye(t, v, instants, UI, sent, threshold=LOW + 0.75 * (HIGH - LOW))
    assert result.left_ui == pytest.approx(-0.5, abs=0.004)
    assert result.right_ui == pytest.approx(0.375, abs=0.004)
    assert result.width_ui == pytest.approx(0.875, abs=0.004)
    assert result.position_ui == pytest.approx(0.0625, abs=0.004)
    assert result.height_mv == pytest.approx(800, abs=0.1)


def test_clocked_eye_at_a_low_threshold_moves_the_other_way(sent):
    # at 25 % the eye spans -0.475 to +0.4 UI, so instants on the bit centres sit 0.0375 UI late
    t, v = stream(levels_of(sent), rise=0.4, fall=0.1)
    result = measure.clocked_eye(t, v, T0 + np.arange(127) * UI, UI, sent, threshold=LOW + 0.25 * (HIGH - LOW))
    assert result.position_ui == pytest.approx(0.0375, abs=0.004)
    result = measure.clocked_eye(t, v, T0 + np.arange(127) * UI, UI, sent, threshold=LOW + 0.75 * (HIGH - LOW))
    assert result.position_ui == pytest.approx(-0.0375, abs=0.004)


def test_clocked_eye_height_at_the_instants(sent):
    # 0.35 UI late a zero before a one has risen an eighth of the swing on the 0.4 UI ramp
    t, v = stream(levels_of(sent), rise=0.4, fall=0.1)
    result = measure.clocked_eye(t, v, T0 + (np.arange(127) + 0.35) * UI, UI, sent, threshold=0.8, span=1.0)
    assert result.height_mv == pytest.approx(700, abs=0.5)


def test_clocked_eye_takes_each_instant_as_it_is(sent):
    # instants that wander by up to 0.1 UI against steady data narrow the eye by about 0.2 UI
    wander = 0.1 * np.sin(np.arange(127))
    levels = levels_of(sent)
    t, v = stream(levels, rise=0.2, fall=0.2)
    steady = measure.clocked_eye(t, v, T0 + np.arange(127) * UI, UI, sent, threshold=0.8)
    moved = measure.clocked_eye(t, v, T0 + (np.arange(127) + wander) * UI, UI, sent, threshold=0.8)
    assert steady.position_ui == pytest.approx(0.0, abs=0.004)
    assert moved.width_ui < steady.width_ui - 0.15


def test_clocked_eye_refuses_a_closed_eye_or_bad_input(sent):
    levels = levels_of(sent)
    levels[40] = LOW if sent[40] else HIGH
    t, v = stream(levels)
    instants = T0 + np.arange(127) * UI
    with pytest.raises(ValueError):
        measure.clocked_eye(t, v, instants, UI, sent, threshold=0.8)
    t, v = stream(levels_of(sent))
    with pytest.raises(ValueError):
        measure.clocked_eye(t, v, instants[:-1], UI, sent, threshold=0.8)
    with pytest.raises(ValueError):
        measure.clocked_eye(t, v, instants[::-1], UI, sent, threshold=0.8)
    with pytest.raises(ValueError):
        measure.clocked_eye(t, v, instants, UI, sent, threshold=float("nan"))
    with pytest.raises(ValueError):
        measure.clocked_eye(t, v, instants - 3 * UI, UI, sent, threshold=0.8)
    with pytest.raises(ValueError):
        measure.clocked_eye(t, v, instants, UI, 1 - sent, threshold=0.8)


# Files and command line

def write_wave(path, t, v):
    np.savetxt(path, np.column_stack([t, v, t, 1.8 - v]), fmt="%.8e")


@pytest.mark.parametrize("text", [
    "",
    "0 0\n",
    "0 0 0\n1e-9 1 1\n",
    "0 0\n1e-9 1 1e-9\n",
    "time v(pad)\n0 0\n1e-9 1\n",
    "0 0\n1e-9 nan\n",
    "0 0\n1e-9 1.0x\n",
    "0 0\n2e-9 1\n1e-9 0\n",
    "0 0 0.1 0.2\n1e-9 1 0.3 0.4\n",
])
def test_garbled_wrdata_is_refused(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_vector(str(path))


def test_missing_files_are_refused(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(str(tmp_path / "absent.txt"))
    with pytest.raises(OSError):
        measure.read_bits(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("text", ["", "\n  \n", "0110 2", "01x1"])
def test_garbled_bit_file_is_refused(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_bits(str(path))


def test_second_vector_is_read(tmp_path):
    t, v = stream(levels_of([0, 1, 0, 1]))
    write_wave(tmp_path / "wave.txt", t, v)
    _, second = measure.read_vector(str(tmp_path / "wave.txt"), 2)
    assert second == pytest.approx(1.8 - v)
    with pytest.raises(ValueError):
        measure.read_vector(str(tmp_path / "wave.txt"), 3)


def run(*arguments):
    result = subprocess.run([sys.executable, "-m", "model.measure", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, figures


def test_command_line_eye_and_compare(tmp_path, sent):
    t, v = stream(levels_of(sent), rise=0.4, fall=0.1)
    write_wave(tmp_path / "wave.txt", t, v)
    code, figures = run("prbs", "--bits", 127, "--out", tmp_path / "sent.txt")
    assert code == 0 and figures == {"bits": "127"}

    code, figures = run("eye", "--wave", tmp_path / "wave.txt", "--ui", UI, "--t0", T0, "--bits", 127,
                        "--vref", LOW + 0.75 * (HIGH - LOW), "--sent", tmp_path / "sent.txt")
    assert code == 0
    assert float(figures["eye_height_mv"]) == pytest.approx(800, abs=0.1)
    assert float(figures["eye_width_ui"]) == pytest.approx(0.875, abs=0.004)

    code, figures = run("sample", "--wave", tmp_path / "wave.txt", "--t0", T0, "--period", UI,
                        "--count", 127, "--vref", 0.8, "--out", tmp_path / "received.txt")
    assert code == 0 and figures == {"bits": "127"}
    code, figures = run("compare", "--sent", tmp_path / "sent.txt", "--received", tmp_path / "received.txt")
    assert code == 0 and figures == {"errors": "0", "bits": "127"}

    received = measure.read_bits(str(tmp_path / "received.txt"))
    received[7] ^= 1
    measure.write_bits(str(tmp_path / "received.txt"), received)
    code, figures = run("compare", "--sent", tmp_path / "sent.txt", "--received", tmp_path / "received.txt")
    assert code == 0 and figures == {"errors": "1", "bits": "127"}


def test_command_line_sample_interleaves_vectors(tmp_path):
    t, v = stream(levels_of([1, 0, 0, 1]))
    write_wave(tmp_path / "wave.txt", t, v)
    code, _ = run("sample", "--wave", tmp_path / "wave.txt", "--vector", 1, 2, "--t0", T0, "--period", UI,
                  "--count", 4, "--vref", 0.8, "--out", tmp_path / "bits.txt")
    assert code == 0
    assert "".join(map(str, measure.read_bits(str(tmp_path / "bits.txt")))) == "10010110"


def test_command_line_fails_on_bad_input(tmp_path):
    (tmp_path / "sent.txt").write_text("0101")
    (tmp_path / "garbled.txt").write_text("0 0\n1e-9 oops\n")
    assert run("compare", "--sent", tmp_path / "sent.txt", "--received", tmp_path / "absent.txt")[0] != 0
    assert run("compare", "--sent", tmp_path / "sent.txt", "--received", tmp_path / "garbled.txt")[0] != 0
    assert run("eye", "--wave", tmp_path / "garbled.txt", "--ui", UI, "--t0", 0, "--bits", 4,
               "--vref", 0.8, "--sent", tmp_path / "sent.txt")[0] != 0
    assert run("eye", "--wave", tmp_path / "absent.txt", "--ui", UI, "--t0", 0, "--bits", 4,
               "--vref", 0.8, "--sent", tmp_path / "sent.txt")[0] != 0
    assert run("eye", "--ui", UI)[0] != 0
    assert run("prbs", "--bits", 8, "--seed", 0, "--out", tmp_path / "x.txt")[0] != 0


# Eye diagram tool

def test_plot_eye_writes_a_small_png(tmp_path, sent):
    t, v = stream(levels_of(sent))
    write_wave(tmp_path / "wave.txt", t, v)
    output = tmp_path / "eye.png"
    command = [sys.executable, os.path.join(ROOT, "tools", "plot_eye.py"), "--wave", str(tmp_path / "wave.txt"),
               "--ui", str(UI), "--t0", str(T0), "--bits", "127", "--vref", "0.8", "--out", str(output),
               "--title", "synthetic eye"]
    assert subprocess.run(command, capture_output=True).returncode == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 80_000

    (tmp_path / "garbled.txt").write_text("0 0\n1e-9 oops\n")
    command[3] = str(tmp_path / "garbled.txt")
    assert subprocess.run(command, capture_output=True).returncode != 0

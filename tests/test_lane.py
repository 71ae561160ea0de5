import numpy as np
import pytest

from model import lane
from model.lane import UI, LaneError


def sweep(first, step, count=128):
    codes = np.arange(count)
    return codes, first + step * codes


# Strobe delay choice

def test_choice_centres_on_whole_lag():
    codes, delays = sweep(500e-12, 12e-12)
    choice = lane.choose_delay(codes, delays, 150e-12)
    # 500 + 12 c - 150 = 625 lag gives c = 22.9 for lag 1 and 75 for lag 2
    assert choice["lag"] == 2
    assert choice["code"] == 75
    assert abs(choice["error_ps"]) < 6.0


def test_choice_keeps_the_code_furthest_from_the_ends():
    codes, delays = sweep(0.0, 10e-12)
    # lag 0 sits at code 0 and lag 2 at code 125, so lag 1 at code 62 or 63 wins
    choice = lane.choose_delay(codes, delays, 0.0)
    assert choice["lag"] == 1
    assert choice["code"] in (62, 63)
    # lag 1 at code 52 (room 52) beats lag 2 at code 115 (room 12)
    choice = lane.choose_delay(codes, delays, -105e-12)
    assert (choice["lag"], choice["code"]) == (1, 52)
    # lag 0 at code 52 beats lag 1 at code 115
    choice = lane.choose_delay(codes, delays, 520e-12)
    assert (choice["lag"], choice["code"]) == (0, 52)


def test_choice_estimate_and_forced_lag():
    codes, delays = sweep(0.0, 16e-12, 8)
    codes, delays = codes * 16, delays * 16
    # lag 1 at 625 ps lies between code 32 (512 ps) and code 48 (768 ps)
    choice = lane.choose_delay(codes, delays, 0.0)
    assert choice["lag"] == 1
    assert choice["code"] == 32
    assert choice["estimate"] == pytest.approx(625 / 16)
    forced = lane.choose_delay(codes, delays, 0.0, lag=0)
    assert (forced["lag"], forced["code"]) == (0, 0)
    with pytest.raises(LaneError):
        lane.choose_delay(codes, delays, 0.0, lag=4)


def test_choice_follows_data_delay_sign():
    codes, delays = sweep(700e-12, 10e-12)
    late = lane.choose_delay(codes, delays, 200e-12)
    early = lane.choose_delay(codes, delays, 300e-12)
    # a slower data path needs a longer strobe delay for the same lag
    assert late["lag"] == early["lag"]
    assert early["code"] - late["code"] == 10


def test_choice_order_of_sweep_does_not_matter():
    codes, delays = sweep(500e-12, 12e-12)
    forward = lane.choose_delay(codes, delays, 150e-12)
    backward = lane.choose_delay(codes[::-1], delays[::-1], 150e-12)
    assert forward == backward


@pytest.mark.parametrize("delays", [
    [1e-10, 2e-10, np.nan],
    [2383.3, 2396.4, 2411.0],
    [3e-10, 2e-10, 1e-10],
    [1e-10],
])
def test_choice_refuses_bad_sweep(delays):
    with pytest.raises(LaneError):
        lane.choose_delay(list(range(len(delays))), delays, 0.0)


def test_choice_refuses_unreachable_lag():
    codes, delays = sweep(100e-12, 1e-12, 16)
    with pytest.raises(LaneError):
        lane.choose_delay(codes, delays, 0.0)


def test_framing():
    # data bit 0 is burst bit 8, taken by edge 8 - lag, at stream position 8 - lag + frame
    assert lane.framing(2, 8) == (1, 6)
    assert lane.framing(0, 8) == (2, 0)
    assert lane.framing(3, 7) == (1, 4)
    with pytest.raises(LaneError):
        lane.framing(9, 0)


# Waveforms and comparison

def square(bits, ui=UI, start=1e-9, low=0.0, high=1.8, points=40):
    time = start + np.arange(len(bits) * points) * ui / points
    value = np.where(np.repeat(bits, points) > 0, high, low)
    return np.concatenate(([0.0], time)), np.concatenate(([value[0]], value))


def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 0.0, 2.0])
    assert np.allclose(lane.crossings(time, value, 1.0, +1), [0.5, 2.5])
    assert np.allclose(lane.crossings(time, value, 1.0, -1), [1.5])
    assert np.allclose(lane.crossings(time, value, 1.0), [0.5, 1.5, 2.5])


def test_write_stream_reads_words_in_order():
    period = 8 * UI
    loads = 2e-9 + period * np.arange(4)
    time = np.linspace(0.0, 30e-9, 30001)
    clock = np.where(np.mod(time - loads[0], period) < period / 2, 1.8, 0.0)
    clock[(time < loads[0]) | (time > loads[-1] + period / 2)] = 0.0
    words = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 1, 1, 0],
             [1, 1, 1, 1, 0, 0, 0, 0], [0, 0, 0, 0, 1, 1, 1, 1]]
    waves = {"time": time, "ck4": clock}
    names = [f"q{k}" for k in range(8)]
    for index, name in enumerate(names):
        value = np.zeros_like(time)
        for word, load in zip(words, loads):
            value[time > load + 100e-12] = 1.8 * word[index]
        waves[name] = value
    stream = lane.write_stream(waves, "ck4", names, 0.9, 1e-9, period / 2)
    assert stream.tolist() == sum(words, [])

    sent = np.array(sum(words, [])[11:19])
    errors, received = lane.compare_write(stream, sent, 1, 3)
    assert errors == 0
    errors, _ = lane.compare_write(stream, sent, 1, 2)
    assert errors > 0
    with pytest.raises(LaneError):
        lane.compare_write(stream, sent, 3, 3)


def test_read_samples_at_quarter_period():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0])
    # strobe edge-aligned with data, so the quarter period lands in the middle of each bit
    time, data = square(bits)
    _, strobe = square(np.arange(bits.size) % 2 == 0)
    waves = {"time": time, "dq": data, "dqs": strobe}
    samples, edges = lane.read_samples(waves, "dq", "dqs", 0.9, 0.5e-9, time[-1])
    # the first edge of the strobe (at bit 1) is found, bit 0 has no edge before it
    assert samples.tolist() == bits[1:].tolist()
    assert np.allclose(np.diff(edges), UI, rtol=1e-3)


def test_read_offset_takes_the_rising_edge_nearest_the_prediction():
    edges = 10e-9 + UI * np.arange(12)
    rising = edges[1::2]
    # bit 0 predicted 200 ps after the rising edge at index 5, or 250 ps before the one at 7
    assert lane.read_offset(edges, rising, edges[5] + 200e-12) == 5
    assert lane.read_offset(edges, rising, edges[7] - 250e-12) == 7
    # a prediction more than half a UI from every rising edge, and no edges at all
    with pytest.raises(LaneError):
        lane.read_offset(edges, rising, edges[4])
    with pytest.raises(LaneError):
        lane.read_offset(edges, rising[:0], edges[5])


def test_read_compares_at_the_predicted_edge(tmp_path, capsys):
    sent = lane.bursts(32, 127, 85)[1]
    bits = np.concatenate(([0, 0, 0, 0, 0, 0], sent, [0, 0]))
    time, data = square(bits)
    # the strobe toggles with every bit and rises with bit 0 of the burst at index 6
    _, strobe = square(np.arange(bits.size) % 2 == 0)
    path = tmp_path / "waves.txt"
    with open(path, "w") as handle:
        handle.write("time dq dqs\n")
        for row in zip(time, data, strobe):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    first = 1e-9 + 6 * UI
    options = ["read", "--waves", str(path), "--bits", "".join(map(str, sent)), "--data", "dq", "--strobe", "dqs",
               "--level", "0.9", "--start", "0.5e-9", "--stop", str(time[-1])]
    assert lane.main(options + ["--first-edge", str(first + 100e-12)]) == 0
    assert "read_errors = 0" in capsys.readouterr().out
    # one strobe period late the burst is read two bits off
    assert lane.main(options + ["--first-edge", str(first + 2 * UI)]) == 0
    assert "read_errors = 0" not in capsys.readouterr().out
    assert lane.main(options + ["--first-edge", str(first + UI)]) == 1


def test_framing_command(capsys):
    assert lane.main(["framing", "--lag", "3", "--frame", "12"]) == 0
    assert capsys.readouterr().out.split() == ["word", "=", "2", "slip", "=", "1"]
    assert lane.main(["framing", "--lag", "21", "--frame", "12"]) == 1


def test_count_errors_refuses_unequal_lengths():
    with pytest.raises(LaneError):
        lane.count_errors([0, 1], [0, 1, 1])


# Write energy

def test_write_energy_known_answer():
    # 9 mA on the data terminator over 128 bits is 16.2 mW, so 10.125 pJ a bit
    burst = 128 * UI
    charges = {"dq_term": 9e-3 * burst, "dqs_term": 8 * 9e-3 * burst}
    energy = lane.write_energy(charges, 1.8, 0.0)
    assert energy == pytest.approx(2 * 10.125e-12)
    # 18 mA of impedance controller adds an eighth of 20.25 pJ
    energy = lane.write_energy({"dq_term": 9e-3 * burst}, 1.8, 18e-3)
    assert energy == pytest.approx(10.125e-12 + 2.53125e-12)


def test_write_energy_counts_strobe_pin_as_one_share():
    burst = 128 * UI
    whole = lane.write_energy({"dq_term": 1e-3 * burst, "dq_receiver": 1e-3 * burst}, 1.8, 0.0)
    shared = lane.write_energy({"dq_term": 1e-3 * burst, "dqs_receiver": 1e-3 * burst}, 1.8, 0.0)
    assert whole > shared
    assert whole - shared == pytest.approx(7 / 8 * 1.8 * 1e-3 * UI)


@pytest.mark.parametrize("charges", [
    {"dq_term": np.nan},
    {"term": 1e-12},
    {"dqs_term": 1e-12},
])
def test_write_energy_refuses_bad_branches(charges):
    with pytest.raises(LaneError):
        lane.write_energy(charges, 1.8, 0.0)


# Files and command line

def test_read_waves_refuses_garbled_file(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a)\n0 1\n1 x\n")
    with pytest.raises(LaneError):
        lane.read_waves(path)
    with pytest.raises(LaneError):
        lane.read_waves(tmp_path / "missing.txt")


def test_read_waves_columns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    waves = lane.read_waves(path)
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert waves["v(b)"].tolist() == [2.0, 4.0]


def test_burst_window_from_first_rising_edge():
    time = np.linspace(0.0, 200e-9, 200001)
    strobe = np.where((time > 21.7e-9) & (np.mod(time - 21.7e-9, 2 * UI) < UI), 1.8, 0.0)
    waves = {"time": time, "dqs": strobe}
    start, stop = lane.burst_window(waves, "dqs", 0.9, 10e-9)
    assert start == pytest.approx(21.7e-9 + 7.5 * UI, abs=2e-12)
    assert stop - start == pytest.approx(128 * UI)


def test_bursts_differ_and_refuse_equal_seeds():
    write, read = lane.bursts(128, 127, 85)
    assert len(write) == len(read) == 128
    assert np.count_nonzero(write != read) > 32
    with pytest.raises(LaneError):
        lane.bursts(128, 5, 5)


def test_command_line_fails_on_missing_file(tmp_path, capsys):
    assert lane.main(["write", "--waves", str(tmp_path / "none.txt"), "--bits", "0101",
                      "--load-clock", "ck4", "--outputs", "q0", "--level", "0.9",
                      "--start", "0", "--hold", "1e-9", "--word", "0", "--slip", "0"]) == 1
    assert lane.main(["choose", "--sweep", str(tmp_path / "none.json"),
                      "--data-delay", "1e-10", "--frame", "8"]) == 1

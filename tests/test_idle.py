import numpy as np
import pytest

from model import idle
from model.idle import IdleError

SCHEDULE = """\
event drive 2.500 0
event gate 2.500 0
event bias 2.500 0
event pic 2.500 0
event terminator 2.500 0
event bias 212.500 1
event pic 262.500 1
event terminator 2142.500 1
burst 2227.500
event gate 2212.500 1
event gate 2262.500 0
event bias 2342.500 0
event pic 2342.500 0
event terminator 2342.500 0
exit 2382.500
event bias 2382.500 1
event pic 2382.500 1
event terminator 2382.500 1
burst 2437.500
event gate 2422.500 1
event gate 2472.500 0
"""


# Schedule

def test_schedule_in_deck_time():
    events, bursts, exit = idle.parse_schedule(SCHEDULE)
    result = idle.deck_schedule(events, bursts, exit, 2e-9, 25e-9)
    assert result["origin"] == pytest.approx(2210.5e-9)
    assert result["exit"] == pytest.approx(172e-9)
    assert result["bursts"] == pytest.approx([17e-9, 227e-9])
    # levels as the deck starts, then the changes after it
    assert result["gate"][0] == 0
    assert [level for _, level in result["gate"][1]] == [1, 0, 1, 0]
    assert result["gate"][1][0][0] == pytest.approx(2e-9)
    assert result["bias"][0] == 1
    assert result["bias"][1] == [(pytest.approx(132e-9), 0), (pytest.approx(172e-9), 1)]
    assert result["terminator"][0] == 1
    assert result["drive"] == (0, [])
    assert result["window"] == (pytest.approx(157e-9), pytest.approx(172e-9))


def test_schedule_refuses_the_driver_on():
    text = SCHEDULE + "event drive 2400.000 1\n"
    events, bursts, exit = idle.parse_schedule(text)
    with pytest.raises(IdleError):
        idle.deck_schedule(events, bursts, exit, 2e-9, 25e-9)


def test_schedule_refuses_idle_shorter_than_the_settling():
    events, bursts, exit = idle.parse_schedule(SCHEDULE)
    with pytest.raises(IdleError):
        idle.deck_schedule(events, bursts, exit, 2e-9, 45e-9)


@pytest.mark.parametrize("text", [
    "",
    SCHEDULE.replace("exit 2382.500\n", ""),
    SCHEDULE.replace("burst 2437.500\n", ""),
    SCHEDULE.replace("event gate 2212.500 1", "event gate 2212.500 high"),
    SCHEDULE.replace("burst 2227.500", "burst soon"),
    SCHEDULE.replace("exit 2382.500", "exit 2500.000"),
    SCHEDULE.replace("event pic 262.500 1", "event pic 9999.000 1"),
])
def test_schedule_refuses_garbled_output(text):
    with pytest.raises(IdleError):
        events, bursts, exit = idle.parse_schedule(text)
        idle.deck_schedule(events, bursts, exit, 2e-9, 25e-9)


# Replay

def load_waves(bytes_, period=5e-9, first=10e-9, step=10e-12):
    """ck4 rising at first + n period, each byte on the outputs from 1 ns before its rising edge to
    1 ns after it and inverted elsewhere"""
    time = np.arange(0.0, first + len(bytes_) * period + 1e-9, step)
    phase = (time - first) % period
    clock = np.where((time >= first - period / 2) & (phase < period / 2) & (time < first + len(bytes_) * period - 1e-9), 1.8, 0.0)
    waves = {"time": time, "v(ck4)": clock}
    for bit in range(8):
        value = np.zeros_like(time)
        for n, byte in enumerate(bytes_):
            edge = first + n * period
            near = (time >= edge - 1e-9) & (time <= edge + 1e-9)
            far = (time > edge + 1e-9) & (time < edge + period - 1e-9)
            value[near] = 1.8 * byte[bit]
            value[far] = 1.8 * (1 - byte[bit])
        waves[f"v(q{bit})"] = value
    return waves


def test_replay_takes_the_byte_at_each_rising_edge():
    bytes_ = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 1, 1, 0], [1, 1, 1, 1, 0, 0, 0, 0]]
    waves = load_waves(bytes_)
    outputs = [f"v(q{bit})" for bit in range(8)]
    rows = idle.replay_rows(waves, "v(ck4)", outputs, 0.9, 0.0, 0.3e-9, 1e-6)
    rising = [row for row in rows if row[1] == 1]
    assert [row[2] for row in rising] == ["10000001", "01100110", "11110000"]
    # logic time in ns: the deck's time plus the origin of 1000 ns
    assert rising[0][0] == pytest.approx(1010.0, abs=0.02)
    assert rising[1][0] == pytest.approx(1015.0, abs=0.02)
    # each byte goes on 100 ps before its edge, and ck4 falls half a period after
    before = rows[rows.index(rising[1]) - 1]
    assert before[1] == 0 and before[2] == "01100110"
    assert before[0] == pytest.approx(1014.9, abs=0.02)
    falls = [row for row in rows if row[1] == 0 and row[0] > rising[0][0]]
    assert falls[0][0] == pytest.approx(1012.5, abs=0.02)
    times = [row[0] for row in rows]
    assert times == sorted(times)


def test_replay_refuses_missing_outputs_and_silent_clock():
    bytes_ = [[1, 0, 1, 0, 1, 0, 1, 0]]
    waves = load_waves(bytes_)
    outputs = [f"v(q{bit})" for bit in range(8)]
    with pytest.raises(IdleError):
        idle.replay_rows(waves, "v(ck4)", outputs[:7], 0.9, 0.0, 0.3e-9, 0.0)
    with pytest.raises(ValueError):
        idle.replay_rows(waves, "v(ck4)", outputs[:7] + ["v(q9)"], 0.9, 0.0, 0.3e-9, 0.0)
    with pytest.raises(IdleError):
        idle.replay_rows(waves, "v(ck4)", outputs, 0.9, 1e-6, 0.3e-9, 0.0)


# Idle current

def test_window_mean_averages_trapezoid_ringing():
    time = np.arange(0, 101) * 1e-9
    # 10 uA with a +-5 uA ringing from one point to the next, as a supply meter shows under trapezoidal steps
    value = 10e-6 + 5e-6 * (-1.0) ** np.arange(101)
    assert idle.window_mean(time, value, 20e-9, 80e-9) == pytest.approx(10e-6, rel=0.01)
    # a falling exponential, tau 10 ns, from 20 to 40 ns
    value = 8e-6 * np.exp(-time / 10e-9)
    exact = 8e-6 * 10e-9 * (np.exp(-2) - np.exp(-4)) / 20e-9
    fine = np.linspace(0, 100e-9, 10001)
    assert idle.window_mean(fine, 8e-6 * np.exp(-fine / 10e-9), 20e-9, 40e-9) == pytest.approx(exact, rel=1e-4)
    with pytest.raises(IdleError):
        idle.window_mean(time, value, 80e-9, 20e-9)
    with pytest.raises(IdleError):
        idle.window_mean(time, value, 50e-9, 120e-9)


def test_idle_current_of_each_branch_and_halves():
    time = np.linspace(0, 40e-9, 401)
    waves = {"time": time, "i(va)": np.full_like(time, 3e-6), "i(vb)": np.where(time < 20e-9, 9e-6, 5e-6)}
    means, halves = idle.idle_current(waves, {"a": "i(va)", "b": "i(vb)"}, 10e-9, 30e-9)
    assert means["a"] == pytest.approx(3e-6)
    assert means["b"] == pytest.approx(7e-6, rel=0.01)
    assert halves[0] == pytest.approx(12e-6, rel=0.01)
    assert halves[1] == pytest.approx(8e-6, rel=0.01)
    with pytest.raises(ValueError):
        idle.idle_current(waves, {"a": "i(vc)"}, 10e-9, 30e-9)
    with pytest.raises(IdleError):
        idle.idle_current(waves, {}, 10e-9, 30e-9)


def write_waves(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_current_command_adds_the_controller(tmp_path, capsys):
    time = np.linspace(0, 40e-9, 401)
    path = tmp_path / "waves.txt"
    write_waves(path, {"time": time, "i(va)": np.full_like(time, 3e-6), "i(vb)": np.full_like(time, 4e-6)})
    assert idle.main(["current", "--waves", str(path), "--branch", "a=i(va)", "--branch", "b=i(vb)",
                      "--start", "10e-9", "--stop", "30e-9", "--pic-ua", "0.5"]) == 0
    out = capsys.readouterr().out
    assert "idle_slice_ua = 7.0000" in out
    assert "idle_current_ua = 7.5000" in out
    assert idle.main(["current", "--waves", str(path), "--branch", "a", "--start", "10e-9",
                      "--stop", "30e-9", "--pic-ua", "0.5"]) == 1
    assert idle.main(["current", "--waves", str(path), "--branch", "a=i(va)", "--start", "10e-9",
                      "--stop", "30e-9", "--pic-ua", "nan"]) == 1
    assert idle.main(["current", "--waves", str(tmp_path / "none.txt"), "--branch", "a=i(va)",
                      "--start", "10e-9", "--stop", "30e-9", "--pic-ua", "0"]) == 1

"""Tests of the impedance-controller figures in model.pic."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import pic


# phase margin

def two_pole_loop(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    # gain 1000, poles at 1 kHz and 1 MHz: crossover near 786 kHz, margin 51.8 degrees
    frequency = np.logspace(1, 9, 2000)
    margin, crossover = pic.phase_margin(frequency, two_pole_loop(frequency, 1000.0, 1e3, 1e6))
    assert margin == pytest.approx(51.8, abs=0.3)
    assert crossover == pytest.approx(786e3, rel=0.01)


def test_phase_margin_of_single_pole_loop_is_near_90():
    frequency = np.logspace(1, 9, 2000)
    margin, crossover = pic.phase_margin(frequency, 100.0 / (1 + 1j * frequency / 1e4))
    assert margin == pytest.approx(90.6, abs=0.2)
    assert crossover == pytest.approx(1e6, rel=0.01)


def test_phase_margin_rejects_positive_feedback():
    frequency = np.logspace(1, 9, 200)
    with pytest.raises(ValueError):
        pic.phase_margin(frequency, -two_pole_loop(frequency, 1000.0, 1e3, 1e6))


def test_phase_margin_rejects_loop_without_crossover():
    frequency = np.logspace(1, 3, 50)
    with pytest.raises(ValueError):
        pic.phase_margin(frequency, two_pole_loop(frequency, 1000.0, 1e6, 1e7))


def test_phase_margin_rejects_nan():
    frequency = np.logspace(1, 9, 200)
    loop = two_pole_loop(frequency, 1000.0, 1e3, 1e6)
    loop[100] = np.nan
    with pytest.raises(ValueError):
        pic.phase_margin(frequency, loop)


# comparator trip point

def ramp_decisions(trip, hysteresis, step=0.4e-3, span=12e-3):
    rising = np.arange(-span, span + step / 2, step)
    inputs = np.concatenate([rising, rising[::-1][1:]])
    decided, state = [], 0
    for x in inputs:
        threshold = trip - hysteresis / 2 if state else trip + hysteresis / 2
        state = int(x > threshold)
        decided.append(state)
    return inputs, np.array(decided)


def test_trip_point_finds_offset_and_hysteresis():
    inputs, decided = ramp_decisions(3.1e-3, 1.0e-3)
    offset, hysteresis = pic.trip_point(inputs, decided)
    assert offset == pytest.approx(3.1e-3, abs=0.25e-3)
    assert hysteresis == pytest.approx(1.0e-3, abs=0.45e-3)


def test_trip_point_keeps_the_sign_of_a_negative_offset():
    inputs, decided = ramp_decisions(-2.5e-3, 0.0)
    offset, _ = pic.trip_point(inputs, decided)
    assert offset == pytest.approx(-2.5e-3, abs=0.25e-3)


def test_trip_point_rejects_inverted_decisions():
    inputs, decided = ramp_decisions(1e-3, 0.0)
    with pytest.raises(ValueError):
        pic.trip_point(inputs, 1 - decided)


def test_trip_point_rejects_chattering_decisions():
    inputs, decided = ramp_decisions(1e-3, 0.0)
    decided[5] = 1
    with pytest.raises(ValueError):
        pic.trip_point(inputs, decided)


def test_trip_point_rejects_trip_outside_the_ramp():
    inputs, decided = ramp_decisions(20e-3, 0.0)
    with pytest.raises(ValueError):
        pic.trip_point(inputs, decided)


def clocked_waveform(trip_pd, trip_pu, vdd=1.8, slot=20e-9, pairs=40, span=8e-3):
    """A comparator that decides at each rising edge and shows `up` 2 ns later."""
    per_slot, delay = 400, 40
    step = slot / per_slot
    count = (4 * pairs + 2) * per_slot + 40
    index = np.arange(count) - 40
    time = np.arange(count) * step
    slot_index, phase = np.divmod(index, per_slot)
    clock = np.where((index >= 0) & (phase < per_slot // 2), vdd, 0.0)

    # slot j compares pu when j is odd, and sel moves at the falling edge before it
    upcoming = np.where(phase >= per_slot // 2, slot_index + 1, slot_index)
    select = np.where((index >= 0) & (upcoming % 2 == 1), vdd, 0.0)

    turn = (2 * pairs + 1) * slot
    vref = np.full(count, vdd / 2)
    ramp = vdd / 2 - span + 2 * span * np.where(time < turn, time / turn, (time[-1] - time) / (time[-1] - turn))
    up = np.zeros(count)
    for edge in np.nonzero((index >= 0) & (phase == 0))[0]:
        trip = trip_pu if select[edge] > vdd / 2 else trip_pd
        up[edge + delay:] = vdd if ramp[edge] - vref[edge] > trip else 0.0
    return {"time": [time], "v(clk)": [clock], "v(sel)": [select], "v(vpd)": [ramp],
            "v(vpu)": [ramp], "v(vref)": [vref], "v(up)": [up]}


def test_comparator_offset_separates_the_selections():
    figures = pic.comparator_offset(clocked_waveform(2.0e-3, -3.0e-3), 1.8, 20e-9)
    assert figures["offset_pd_mv"] == pytest.approx(2.0, abs=0.3)
    assert figures["offset_pu_mv"] == pytest.approx(-3.0, abs=0.3)
    assert figures["delay_ns"] == pytest.approx(2.0, abs=0.1)


def test_comparator_offset_separates_the_selections_in_the_other_order():
    figures = pic.comparator_offset(clocked_waveform(-3.0e-3, 2.0e-3), 1.8, 20e-9)
    assert figures["offset_pd_mv"] == pytest.approx(-3.0, abs=0.3)
    assert figures["offset_pu_mv"] == pytest.approx(2.0, abs=0.3)


def test_decisions_reject_a_missing_clock():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(ValueError):
        pic.decisions(time, np.zeros_like(time), np.zeros_like(time), 1.8, 20e-9)


def test_decisions_reject_up_between_the_rails():
    time = np.linspace(0, 100e-9, 10000)
    clock = np.where((time % 20e-9) < 10e-9, 1.8, 0.0)
    with pytest.raises(ValueError):
        pic.decisions(time, clock, np.full_like(time, 0.9), 1.8, 20e-9)


# copy error and worst value

def test_copy_errors_have_the_right_sign_and_scale():
    pd_error, pu_error = pic.copy_errors(4.5e-3, 4.545e-3, 4.4775e-3)
    assert pd_error == pytest.approx(1.0, rel=1e-6)
    assert pu_error == pytest.approx(-0.5, rel=1e-6)


def test_copy_errors_reject_a_missing_current():
    with pytest.raises(ValueError):
        pic.copy_errors(4.5e-3, float("nan"), 4.5e-3)
    with pytest.raises(ValueError):
        pic.copy_errors(0.0, 4.5e-3, 4.5e-3)


def test_worst_picks_largest_magnitude_in_either_order():
    assert pic.worst([0.3, -0.7]) == pytest.approx(-0.7)
    assert pic.worst([-0.7, 0.3]) == pytest.approx(-0.7)
    assert pic.worst([0.9, -0.2]) == pytest.approx(0.9)
    assert pic.worst([-0.2, 0.9]) == pytest.approx(0.9)


def test_worst_rejects_empty_input():
    with pytest.raises(ValueError):
        pic.worst([])


# replica crossing and settling

def test_crossing_code_interpolates_falling_and_rising_nodes():
    codes = np.arange(32)
    vref = np.full(32, 0.9)
    vpd = 1.2 - 0.02 * codes
    vpu = 0.6 + 0.025 * codes
    assert pic.crossing_code(codes, vpd, vref) == pytest.approx(15.0)
    assert pic.crossing_code(codes, vpu, vref) == pytest.approx(12.0)


def test_crossing_code_rejects_a_node_that_never_crosses():
    codes = np.arange(32)
    with pytest.raises(ValueError):
        pic.crossing_code(codes, np.full(32, 1.0), np.full(32, 0.9))


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 3e-6, 30001)
    enable = np.where(time >= 100e-9, 1.8, 0.0)
    node = np.where(time >= 100e-9, 0.9 * (1 - np.exp(-(time - 100e-9) / 50e-9)), 0.0)
    # 0.9 exp(-t / 50 ns) falls to 2 mV after 50 ns ln(450) = 305 ns
    assert pic.settle_time(time, enable, [node], 1.8, 2e-3) == pytest.approx(305e-9, abs=2e-9)


def test_settle_time_takes_the_slowest_node_in_either_order():
    time = np.linspace(0, 3e-6, 30001)
    enable = np.where(time >= 100e-9, 1.8, 0.0)
    fast = np.where(time >= 100e-9, 0.9 * (1 - np.exp(-(time - 100e-9) / 20e-9)), 0.0)
    slow = np.where(time >= 100e-9, 0.9 * (1 - np.exp(-(time - 100e-9) / 50e-9)), 0.0)
    assert pic.settle_time(time, enable, [fast, slow], 1.8, 2e-3) == pytest.approx(305e-9, abs=2e-9)
    assert pic.settle_time(time, enable, [slow, fast], 1.8, 2e-3) == pytest.approx(305e-9, abs=2e-9)


def test_settle_time_rejects_a_node_still_moving():
    time = np.linspace(0, 3e-6, 3001)
    enable = np.where(time >= 100e-9, 1.8, 0.0)
    with pytest.raises(ValueError):
        pic.settle_time(time, enable, [time * 1e5], 1.8, 2e-3)


# files and command line

def test_read_columns_groups_repeated_names(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" frequency v(zq) v(zq) v(loop_in) v(loop_in)\n 1e3 -2 0.5 1 0\n 1e4 -1 1 1 0\n")
    columns = pic.read_columns(path)
    assert list(columns["v(zq)"][1]) == [0.5, 1.0]


@pytest.mark.parametrize("text", ["", " time v(up)\n", " time v(up)\n 1e-9\n", " time v(up)\n 1e-9 abc\n",
                                  " time v(up)\n 1e-9 nan\n"])
def test_read_columns_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        pic.read_columns(path)


def test_read_sweep_rejects_a_short_row(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("# code vpd_V vpu_V vref_V\n0 1.2 0.6 0.9\n1 1.1 0.7\n")
    with pytest.raises(ValueError):
        pic.read_sweep(path)


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "model.pic", *arguments], capture_output=True, text=True)


def test_command_line_fails_on_a_missing_file(tmp_path):
    result = run_module("copy", str(tmp_path / "absent.dat"))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_line_fails_on_an_unknown_command():
    assert run_module("guess", "file").returncode != 0


def test_command_line_prints_copy_errors(tmp_path):
    path = tmp_path / "copy.dat"
    path.write_text(" vdd i_zq vdd i_pd vdd i_pu\n 1.8 4.5e-3 1.8 4.545e-3 1.8 4.4775e-3\n")
    result = run_module("copy", str(path))
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["copy_error_pd_pct"]) == pytest.approx(1.0, rel=1e-4)
    assert float(lines["copy_error_pu_pct"]) == pytest.approx(-0.5, rel=1e-4)
    assert float(lines["copy_error_pct"]) == pytest.approx(1.0, rel=1e-4)


# decks on the byte's supply network

ROOT = Path(__file__).resolve().parents[1]

DECKS = {
    "pic_replica_sweep": "pic::replica_sweep",
    "pic_comparator_offset": "pic::comparator_offset",
    "pic_current": "pic::current 12",
    "pic_idle": "pic::idle_current 12",
    "pic_copy": "pic::hold_and_copy",
    "pic_loop_amp1": "pic::loop_margin amp1",
    "pic_startup": "pic::startup 12",
}


def thermometer(code):
    return [int(k < code // 4) for k in range(7)] + [int(k < code % 4) for k in range(3)]


def line_table(lines=thermometer):
    """A Tcl table of the replica lines, leg and count to ten levels, as logic::replica_lines returns it."""
    legs = []
    for leg in ("pu", "pd"):
        rows = " ".join(f"{code} {{{' '.join(str(level) for level in lines(code))}}}" for code in range(32))
        legs.append(f"{leg} {{{rows}}}")
    return " ".join(legs)


def deck_output(call, workdir, table=None):
    # spice::run is replaced by one that prints the deck and stops, so no simulator runs, and the logic's
    # replica lines come from the given table instead of Icarus
    table = line_table() if table is None else table
    script = (f'source {{{ROOT / "benches" / "lib" / "pic.tcl"}}}\n'
              'proc spice::run {name body {may_fail {}}} { puts "DECK $name\\n$body"; error "no simulation" }\n'
              f'proc logic::replica_lines {{}} {{ return [dict create table {{{table}}}] }}\n'
              f'if {{[catch {{{call}}} result]}} {{ puts "error: $result" }}\n')
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": "/nonexistent", "EPIDOT_WORKDIR": str(workdir),
                   "EPIDOT_CORNER": "tt"}
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, env=environment)
    assert run.returncode == 0, run.stderr
    return run.stdout


def deck_text(call, workdir, table=None):
    output = deck_output(call, workdir, table)
    assert output.rstrip().endswith("error: no simulation")
    return output.splitlines()


@pytest.mark.parametrize("name", sorted(DECKS))
def test_deck_runs_on_the_supply_network(tmp_path, name):
    lines = deck_text(DECKS[name], tmp_path)
    assert lines[0] == f"DECK {name}"
    assert "Xsupply board vddq vssq vref_vddq vref_vssq supply" in lines
    assert not any(line.startswith("Vdd ") for line in lines)

    # the network after the controller, so that a mismatch sample draws the same values for its devices
    controller = [k for k, line in enumerate(lines) if line.startswith(("Xpic ", "Xcore ", "Xcomparator "))]
    assert controller and lines.index("Xsupply board vddq vssq vref_vddq vref_vssq supply") > controller[-1]

    # every instance on the die's rails, none on the board's ground
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and not line.startswith("Xsupply"):
            assert not {"0", "vdd"} & set(words[-3:]), line


@pytest.mark.parametrize("name", ["pic_replica_sweep", "pic_current", "pic_idle", "pic_copy", "pic_loop_amp1",
                                  "pic_startup"])
def test_controller_is_metered_from_the_die_rail_and_zq_returns_to_the_board(tmp_path, name):
    lines = deck_text(DECKS[name], tmp_path)
    assert "Vpic vddq vdd_pic 0" in lines
    assert "Rext zq ext_return 200" in lines
    assert "Vext ext_return 0 0" in lines
    assert "Cboard zq 0 1p" in lines
    assert any(line.startswith(("Xpic ", "Xcore ")) and line.split()[-3:-1] == ["vdd_pic", "vssq"] for line in lines)


@pytest.mark.parametrize("name", ["pic_current", "pic_idle"])
def test_supply_current_reads_the_controller_branch(tmp_path, name):
    lines = deck_text(DECKS[name], tmp_path)
    measures = [line for line in lines if line.startswith('"meas tran') or line.startswith("meas tran")]
    assert measures and all("i(Vpic)" in line for line in measures)


def test_vref_divider_sits_on_its_own_pads(tmp_path):
    for name in ("pic_replica_sweep", "pic_comparator_offset"):
        lines = deck_text(DECKS[name], tmp_path)
        assert "Xvref vref vssq vref_vddq vref_vssq vref_divider" in lines


@pytest.mark.parametrize("name, method", [("pic_comparator_offset", "gear"), ("pic_current", "gear"),
                                          ("pic_startup", "gear"), ("pic_idle", None)])
def test_transients_keep_the_default_solver(tmp_path, name, method):
    lines = deck_text(DECKS[name], tmp_path)
    options = " ".join(line for line in lines if line.startswith(".option")).split()
    assert "klu" not in options
    assert (f"method={method}" in options) == (method is not None)


@pytest.mark.parametrize("name", ["pic_comparator_offset", "pic_copy", "pic_startup"])
def test_written_vectors_carry_the_die_rails(tmp_path, name):
    lines = deck_text(DECKS[name], tmp_path)
    written = [line for line in lines if line.startswith("wrdata")]
    assert len(written) == 1
    assert ("v(vddq)" in written[0] and "v(vssq)" in written[0]) or \
        ("rail_vddq" in written[0] and "rail_vssq" in written[0])


# the replica's lines come from the logic

def scrambled(code):
    """Lines that no thermometer gives: the count's five bits on m2..m6 and its parity on l1."""
    return [0, 0] + [(code >> bit) & 1 for bit in range(5)] + [0, code % 2, 0]


def test_sweep_steps_each_line_through_the_logic_levels(tmp_path):
    lines = deck_text(DECKS["pic_replica_sweep"], tmp_path, line_table(scrambled))
    for leg in ("pu", "pd"):
        for index, name in enumerate(["m0", "m1", "m2", "m3", "m4", "m5", "m6", "l0", "l1", "l2"]):
            values = " ".join("1.8" if scrambled(code)[index] else "0" for code in range(32))
            assert f"compose levels_{leg}_{name} values {values}" in lines
            assert f"  let level = levels_{leg}_{name}[code]" in lines
            assert f"  alter v{leg}_{name} dc = $&level" in lines


def test_held_code_decks_take_the_logic_levels(tmp_path):
    lines = deck_text("pic::startup 13", tmp_path, line_table(scrambled))
    # 13 is 01101 in binary: m2, m4 and m5 on, and l1 for its parity
    on = {"m2", "m4", "m5", "l1"}
    for leg in ("pu", "pd"):
        for name in ["m0", "m1", "m2", "m3", "m4", "m5", "m6", "l0", "l1", "l2"]:
            assert f"V{leg}_{name} {leg}_{name} vssq {1.8 if name in on else 0}" in lines


@pytest.mark.parametrize("table", [
    line_table().replace("pd {0 {", "pd {32 {"),
    line_table().replace("31 {1 1 1 1 1 1 1 1 1 1}", "31 {1 1 1 1 1 1 1 1 1 x}"),
    line_table().replace("31 {1 1 1 1 1 1 1 1 1 1}", "31 {1 1 1 1 1 1 1 1 1}"),
    "pu {}",
])
def test_sweep_fails_on_missing_or_unknown_logic_lines(tmp_path, table):
    output = deck_output(DECKS["pic_replica_sweep"], tmp_path, table)
    assert output.startswith("error: the logic") and "DECK" not in output

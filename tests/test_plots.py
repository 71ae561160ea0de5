import os
import sys
from pathlib import Path

import numpy as np
import pytest

from model import link, rx
from model.link import UI

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plot_lane
import plot_margin
import plot_run
import plot_training
from plot_run import RunError

AMPLITUDE = 0.4
PAD_DELAY = 0.7e-9
DATA_DELAY = 80e-12
CODE = 10

HEAD = "* The cells of bench link\n* terminator, extracted by the project\n* terminator\n.subckt terminator pad\n"


# Figures of a command.log

def test_figures_keep_the_printed_text(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("link: trained code 22, slip 7\nmargin_early_ui = 0.3536\ntrained_code = 22\n"
                   "link: CPU seconds by step a = b\n")
    printed = plot_run.figures(log)
    assert printed == {"margin_early_ui": "0.3536", "trained_code": "22"}
    assert plot_run.number(printed, "margin_early_ui", log) == 0.3536
    with pytest.raises(RunError):
        plot_run.number(printed, "margin_late_ui", log)
    with pytest.raises(RunError):
        plot_run.number({"margin_late_ui": "nan?"}, "margin_late_ui", log)
    log.write_text("link: nothing printed\n")
    with pytest.raises(RunError):
        plot_run.figures(log)
    with pytest.raises(OSError):
        plot_run.figures(tmp_path / "absent.log")


@pytest.mark.parametrize("printed, value, same", [
    ("0.3536", 0.35364, True), ("0.3536", 0.35366, False), ("-0.3140", -0.31404, True),
    ("-0.0000", 0.00004, True), ("1223.2", 1223.24, True), ("1223.2", 1223.26, False),
    ("22", 22.4, True), ("x", 0.0, False)])
def test_agreement_to_the_printed_digits(printed, value, same):
    assert plot_run.agrees(printed, value) == same


def test_origin_names_the_extracted_cells(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    (tmp_path / "a" / "cells.spice").write_text(HEAD)
    (tmp_path / "b" / "cells.spice").write_text("* The cells of bench link\n* terminator\n.subckt terminator pad\n"
                                                "* preamp, extracted later in a comment\n")
    assert plot_run.origin(tmp_path / "a") == "terminator extracted, other blocks schematic"
    assert plot_run.origin(tmp_path / "b") == "every block schematic"
    assert plot_run.common_origin([tmp_path / "a", tmp_path / "a"]) == "terminator extracted, other blocks schematic"
    with pytest.raises(RunError):
        plot_run.common_origin([tmp_path / "a", tmp_path / "b"])


def test_source_must_name_the_run():
    assert plot_run.source("  CI run\n of a commit ") == "CI run of a commit"
    with pytest.raises(RunError):
        plot_run.source(" ")


# Margin scan

def write_record(path, columns, time):
    names = list(columns)
    rows = np.column_stack([time] + [columns[name] for name in names])
    lines = [" time " + " ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_link_run(folder):
    """A link run folder like the bench's: ramp steps one UI long at the pad and, DATA_DELAY
    later, at the slicer, the receiver's delay record, a strobe table, and the files and
    figures that model.link wrote from them."""
    folder.mkdir(parents=True)
    time = np.arange(0, 10e-9, 5e-12)
    for direction, sign in (("rise", 1), ("fall", -1)):
        def edge(offset, low, high):
            start, end = (low, high) if sign > 0 else (high, low)
            return np.interp(time, [plot_margin.EDGE_AT + offset, plot_margin.EDGE_AT + offset + UI], [start, end])
        slicer = edge(PAD_DELAY + DATA_DELAY, -AMPLITUDE / 2, AMPLITUDE / 2)
        write_record(folder / f"link_{direction}.txt", {
            "v(dq_pad)": edge(PAD_DELAY, 0.3, 1.5), "v(dq_outp)": 0.9 + slicer / 2, "v(dq_outn)": 0.9 - slicer / 2,
            "v(vref)": np.full(time.size, 0.9)}, time)

    # receiver's data path: pad edges every 2 ns, the differential output DATA_DELAY behind
    def square(delay):
        phase = np.mod(time - 1e-9 - delay, 4e-9)
        return np.clip(phase / 50e-12, 0, 1) - np.clip((phase - 2e-9) / 50e-12, 0, 1)
    pad = 0.3 + 1.2 * square(0.0)
    output = AMPLITUDE * (square(DATA_DELAY) - 0.5)
    write_record(folder / "rx_data_delay.txt", {"v(pad)": pad, "v(vref)": np.full(time.size, 0.9),
                                                 "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2}, time)
    data_delay = rx.data_delay(folder / "rx_data_delay.txt")

    # a code every 0.05 UI from lag 2
    delays = data_delay + (1.6 + 0.05 * np.arange(link.CODES)) * UI
    (folder / "strobe_table.txt").write_text("".join(f"{code} {delay:.6e}\n" for code, delay in enumerate(delays)))
    (folder / "cells.spice").write_text(HEAD)
    return data_delay


ROUND_TERMS = ["--aperture-ps=15", "--aperture-start-ps=5", "--aperture-end-ps=20", "--step-ps=20", "--duty-ps=10", "--skew-ps=0", "--vref-error-mv=0"]


def bench_log(folder, data_delay, capsys, terms=ROUND_TERMS):
    """command.log of the link bench, its figures printed by model.link codes and margins."""
    options = ["--rise-steps", str(folder / "link_rise.txt"), "--fall-steps", str(folder / "link_fall.txt"),
               "--edge-at", str(plot_margin.EDGE_AT), "--strobe-table", str(folder / "strobe_table.txt"),
               f"--data-delay={data_delay!r}", "--offset-mean-mv=-2", "--offset-sigma-mv=1", "--gain=1", *terms]
    capsys.readouterr()
    assert link.main(["codes", *options, "--out", str(folder / "link_codes.txt")]) == 0
    codes = capsys.readouterr().out
    assert link.main(["margins", *options, "--code", str(CODE)]) == 0
    margins = capsys.readouterr().out
    (folder / "command.log").write_text(f"link: trained code {CODE}\n{margins}trained_code = {CODE}\n"
                                        f"trained_slip = 6\n{codes}")


@pytest.fixture
def link_run(tmp_path, capsys):
    folder = tmp_path / "spec" / "link" / "tt"
    bench_log(folder, write_link_run(folder), capsys)
    return folder


def replace_figure(folder, name, value):
    log = folder / "command.log"
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line
             for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")


def test_margin_scan_of_a_ramp_eye(link_run):
    corner = plot_margin.rebuild(str(link_run))
    # 19.06 mV of voltage budget on a 400 mV ramp eye, then 43.59 ps of timing budget
    end = 0.5 - 19.06 / 400 - 43.59 / 625
    assert corner.eye[0] == pytest.approx(-end, abs=1e-3)
    assert corner.eye[1] == pytest.approx(end, abs=1e-3)
    assert corner.voltage_eye[1] == pytest.approx(0.5 - 19.06 / 400, abs=1e-3)
    # code 10 samples 0.1 UI after the eye centre at lag 2, and 0.02 UI more at the aperture's centre
    assert (corner.code, corner.lag) == (CODE, 2)
    assert corner.phase == pytest.approx(0.12, abs=1e-3)
    assert corner.early == pytest.approx(end + 0.12, abs=2e-3)
    assert corner.late == pytest.approx(end - 0.12, abs=2e-3)


@pytest.mark.parametrize("name", ["margin_late_ui", "margin_early_ui", "eye_budgeted_early_ui",
                                  "eye_budgeted_late_ui"])
def test_margin_scan_fails_on_a_figure_it_does_not_reproduce(link_run, name):
    printed = plot_run.figures(link_run / "command.log")
    replace_figure(link_run, name, f"{float(printed[name]) + 2e-4:.4f}")
    with pytest.raises(RunError, match=name):
        plot_margin.rebuild(str(link_run))


def test_margin_scan_rebuilds_unround_timing_terms_to_the_printed_digits(tmp_path, capsys):
    # a 15.0123 ps aperture from 5.00617 to 20.01847 ps, a 20.00731 ps step and 10.00377 ps of duty
    # error: the log keeps enough digits of each for the margins to agree to their own
    folder = tmp_path / "spec" / "link" / "tt"
    bench_log(folder, write_link_run(folder), capsys,
              ["--aperture-ps=15.0123", "--aperture-start-ps=5.00617", "--aperture-end-ps=20.01847",
               "--step-ps=20.00731", "--duty-ps=10.00377", "--skew-ps=0", "--vref-error-mv=0"])
    printed = plot_run.figures(folder / "command.log")
    assert printed["aperture_centre_ps"] == "12.5123"
    assert printed["budget_aperture_ps"] == "7.50615"
    assert printed["budget_duty_ps"] == "5.00188"
    corner = plot_margin.rebuild(str(folder))
    assert plot_run.agrees(printed["margin_early_ui"], corner.early)
    assert plot_run.agrees(printed["margin_late_ui"], corner.late)


def test_margin_scan_fails_on_a_changed_budget_or_table(link_run):
    replace_figure(link_run, "budget_aperture_ps", "8.000")
    with pytest.raises(RunError):
        plot_margin.rebuild(str(link_run))
    replace_figure(link_run, "budget_aperture_ps", "7.500")
    replace_figure(link_run, "aperture_centre_ps", "25.00")
    with pytest.raises(RunError):
        plot_margin.rebuild(str(link_run))

    replace_figure(link_run, "aperture_centre_ps", "12.50")
    plot_margin.rebuild(str(link_run))
    rows = (link_run / "link_codes.txt").read_text().splitlines()
    rows[-1] = f"{link.CODES - 1} 1 9"
    (link_run / "link_codes.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(RunError, match="link_codes"):
        plot_margin.rebuild(str(link_run))


def test_margin_scan_fails_on_missing_or_garbled_input(link_run):
    for code in ("12.5", "128"):
        replace_figure(link_run, "trained_code", code)
        with pytest.raises(RunError, match="trained_code"):
            plot_margin.rebuild(str(link_run))
    replace_figure(link_run, "trained_code", str(CODE))

    (link_run / "rx_data_delay.txt").unlink()
    with pytest.raises((OSError, ValueError), match="rx_data_delay"):
        plot_margin.rebuild(str(link_run))

    lines = (link_run / "link_rise.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (link_run / "link_rise.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="link_rise"):
        plot_margin.rebuild(str(link_run))


def test_margin_command_writes_a_small_png_or_fails(link_run, tmp_path):
    run = str(link_run.parent.parent)
    out = tmp_path / "margin.png"
    assert plot_margin.main(["--run", run, "--corners", "tt", "--source", "test run", "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 80_000

    assert plot_margin.main(["--run", run, "--corners", "tt", "--source", "", "--out", str(out)]) == 1
    assert plot_margin.main(["--run", run, "--corners", "ss", "--source", "test run", "--out", str(out)]) == 1
    replace_figure(link_run, "margin_early_ui", "0.0001")
    out.unlink()
    assert plot_margin.main(["--run", run, "--corners", "tt", "--source", "test run", "--out", str(out)]) == 1
    assert not out.exists()


# Training trace

def write_codes(path, rows):
    path.write_text("# strobe codes\n" + "".join(f"{code} {passed} {lag}\n" for code, (passed, lag) in enumerate(rows)))


def test_run_of_the_trained_code():
    passes = np.array([0, 1, 1, 1, 1, 0, 1, 1])
    lags = np.array([1, 1, 1, 2, 2, 2, 2, 2])
    assert plot_training.run_of(passes, lags, 1) == (1, 2)
    assert plot_training.run_of(passes, lags, 4) == (3, 4)
    assert plot_training.run_of(passes, lags, 7) == (6, 7)
    with pytest.raises(RunError):
        plot_training.run_of(passes, lags, 5)


def test_training_reads_the_code_table_and_fails_on_a_garbled_one(tmp_path):
    rows = [(int(10 <= code < 40), 1 + code // 50) for code in range(link.CODES)]
    write_codes(tmp_path / "link_codes.txt", rows)
    (tmp_path / "command.log").write_text("trained_code = 25\ntrained_slip = 7\n")
    corner = plot_training.corner_of(str(tmp_path), "tt")
    assert corner["run"] == (10, 39)
    assert corner["passes"].sum() == 30

    (tmp_path / "command.log").write_text("trained_code = 45\ntrained_slip = 7\n")
    with pytest.raises(RunError, match="fails"):
        plot_training.corner_of(str(tmp_path), "tt")

    (tmp_path / "command.log").write_text("trained_code = 25\ntrained_slip = 7\n")
    for bad in ([(2, 1)] + rows[1:], [(1, -1)] + rows[1:], [(1, 1.5)] + rows[1:], rows[:-1]):
        write_codes(tmp_path / "link_codes.txt", bad)
        with pytest.raises(ValueError):
            plot_training.corner_of(str(tmp_path), "tt")


# Lane eyes

def test_supply_from_the_run_header(tmp_path):
    (tmp_path / "header.spice").write_text("* ss\n.temp 110\n.param vdd=1.71\n")
    assert plot_lane.supply(str(tmp_path)) == 1.71
    (tmp_path / "header.spice").write_text("* ss\n.param vdd=17.1\n")
    with pytest.raises(RunError):
        plot_lane.supply(str(tmp_path))
    (tmp_path / "header.spice").write_text("* ss\n.temp 110\n")
    with pytest.raises(RunError):
        plot_lane.supply(str(tmp_path))

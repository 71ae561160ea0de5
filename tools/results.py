#!/usr/bin/env python3
"""README and datasheet results, written into their generated blocks from a CI run's sign-off folders."""

import argparse
import json
import os
import re
import sys
import textwrap
from decimal import ROUND_HALF_UP, Decimal

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CORNERS = ("tt", "ss", "ff")
SAMPLES = tuple(f"tt_sample_{number}" for number in range(1, 7))
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*")
COMMIT = re.compile(r"[0-9a-f]{7,40}")


class RunError(ValueError):
    pass


# Benches of each configuration, with the corners and mismatch samples that each runs at, and the
# log that holds its figures
BENCHES = {
    "slice": {
        "calibration": CORNERS + SAMPLES,
        "link": CORNERS,
        "lane": CORNERS,
        "sso": CORNERS,
        "logic": ("tt",),
        "flow": ("tt",),
    },
    "terminator": {
        "legs": CORNERS,
    },
}
LOGS = {"slice": "command.log", "terminator": "run.log"}

# Benches whose tools spread over every core, so that half their CPU time counts on two cores
THREADED = {"flow"}

# Every figure that the documents show. The templates below use the name on the left; the bench
# prints the figure in its log as "figure = number". A figure given as NAME[i] is the i-th of the
# values printed under NAME, and the bench must print exactly as many as the table takes. Figures
# that begin with log_ come from the lines of LOG_LINES. The value is multiplied by the factor and
# shown in the format; a format of "d" takes whole numbers only.
FIGURES = [
    # name                    configuration  bench          figure                        factor  format
    ("write_errors",          "slice",       "lane",        "write_errors",               1,      "d"),
    ("write_bits",            "slice",       "lane",        "write_bits",                 1,      "d"),
    ("read_errors",           "slice",       "lane",        "read_errors",                1,      "d"),
    ("read_bits",             "slice",       "lane",        "read_bits",                  1,      "d"),
    ("write_eye_mv",          "slice",       "lane",        "write_eye_mv",               1,      ".1f"),
    ("write_eye_ui",          "slice",       "lane",        "write_eye_ui",               1,      ".3f"),
    ("pda_error",             "slice",       "lane",        "pda_error_pct",              1,      ".2f"),
    ("write_energy",          "slice",       "lane",        "write_energy_pj",            1,      ".2f"),
    ("sampling_phase_error",  "slice",       "lane",        "sampling_phase_error_ui",    1,      ".3f"),
    ("slicer_eye",            "slice",       "lane",        "slicer_eye_mv",              1,      ".1f"),
    ("model_slicer_eye",      "slice",       "lane",        "model_slicer_eye_mv",        1,      ".1f"),
    ("idle_current",          "slice",       "lane",        "idle_current_ua",            1,      ".2f"),
    ("idle_word_errors",      "slice",       "lane",        "idle_word_errors",           1,      "d"),
    ("idle_word_bits",        "slice",       "lane",        "idle_word_bits",             1,      "d"),
    ("idle_exit_lane",        "slice",       "lane",        "idle_exit_cycles",           1,      "d"),
    ("idle_exit_difference",  "slice",       "lane",        "idle_exit_difference",       1,      "d"),
    ("lane_strobe_table",     "slice",       "lane",        "log_step_strobe_table",      1,      ".0f"),
    ("lane_strobe_direct",    "slice",       "lane",        "log_step_strobe_direct",     1,      ".0f"),
    ("lane_slicer",           "slice",       "lane",        "log_step_slicer",            1,      ".0f"),
    ("margin_early",          "slice",       "link",        "margin_early_ui",            1,      ".3f"),
    ("margin_late",           "slice",       "link",        "margin_late_ui",             1,      ".3f"),
    ("margin_drift",          "slice",       "link",        "margin_drift_ui",            1,      ".3f"),
    ("drift_rise",            "slice",       "link",        "drift_rise_ui",              1,      ".3f"),
    ("drift_fall",            "slice",       "link",        "drift_fall_ui",              1,      ".3f"),
    ("drift_supply",          "slice",       "link",        "drift_supply_ui",            1,      ".3f"),
    ("supply_allowance",      "slice",       "link",        "supply_allowance_mv",        1,      ".1f"),
    ("supply_allowance_direct", "slice",     "link",        "supply_allowance_direct_mv", 1,      ".1f"),
    ("idle_exit_model",       "slice",       "link",        "idle_exit_cycles",           1,      "d"),
    ("trained_code",          "slice",       "link",        "trained_code",               1,      "d"),
    ("trained_slip",          "slice",       "link",        "trained_slip",               1,      "d"),
    ("train_cycles",          "slice",       "link",        "train_cycles",               1,      "d"),
    ("prediction_error",      "slice",       "link",        "prediction_error_ps",        1,      ".2f"),
    ("trained_code_error",    "slice",       "link",        "trained_code_error_ps",      1,      ".2f"),
    ("delay_range",           "slice",       "link",        "delay_range_ps",             1,      ".0f"),
    ("strobe_duty",           "slice",       "link",        "strobe_duty_ps",             1,      ".1f"),
    ("strobe_skew",           "slice",       "link",        "strobe_skew_ps",             1,      ".2f"),
    ("aperture",              "slice",       "link",        "budget_aperture_ps",         2,      ".1f"),
    ("rx_offset_mean",        "slice",       "link",        "rx_offset_mean_mv",          1,      ".2f"),
    ("rx_offset_sigma",       "slice",       "link",        "rx_offset_sigma_mv",         1,      ".2f"),
    ("budget_offset_pad",     "slice",       "link",        "budget_offset_pad_mv",       1,      ".1f"),
    ("budget_noise_pad",      "slice",       "link",        "budget_noise_pad_mv",        1,      ".1f"),
    ("budget_vref_pad",       "slice",       "link",        "budget_vref_error_pad_mv",   1,      ".1f"),
    ("budget_gain",           "slice",       "link",        "budget_gain",                1,      ".2f"),
    ("budget_timing",         "slice",       "link",        "budget_timing_ps",           1,      ".1f"),
    ("term_ohm",              "slice",       "calibration", "term_ohm",                   1,      ".2f"),
    ("pullup_dev",            "slice",       "calibration", "pullup_dev_pct",             1,      ".2f"),
    ("pulldown_dev",          "slice",       "calibration", "pulldown_dev_pct",           1,      ".2f"),
    ("return_loss",           "slice",       "calibration", "return_loss_db",             1,      ".2f"),
    ("glitch",                "slice",       "calibration", "glitch_mv",                  1,      ".1f"),
    ("lock_cycles",           "slice",       "calibration", "lock_cycles",                1,      "d"),
    ("pu_code",               "slice",       "calibration", "pu_code",                    1,      "d"),
    ("pd_code",               "slice",       "calibration", "pd_code",                    1,      "d"),
    ("supply_noise",          "slice",       "sso",         "supply_noise_mv",            1,      ".1f"),
    ("ground_bounce",         "slice",       "sso",         "ground_bounce_mv",           1,      ".1f"),
    ("vref_error",            "slice",       "sso",         "vref_error_mv",              1,      ".1f"),
    ("quiet_pin",             "slice",       "sso",         "quiet_pin_pct",              1,      ".2f"),
    ("sso_eye_alone",         "slice",       "sso",         "sso_eye_alone_mv",           1,      ".1f"),
    ("sso_eye",               "slice",       "sso",         "sso_eye_mv",                 1,      ".1f"),
    ("sso_eye_closure",       "slice",       "sso",         "sso_eye_closure_pct",        1,      ".2f"),
    ("decap_tiles",           "slice",       "sso",         "decap_tiles",                1,      "d"),
    ("decap_nf",              "slice",       "sso",         "decap_nf",                   1,      ".2f"),
    ("decap_esr",             "slice",       "sso",         "decap_esr_mohm",             1,      ".1f"),
    ("decap_leakage",         "slice",       "sso",         "decap_leakage_ua",           1,      ".3f"),
    ("logic_failures",        "slice",       "logic",       "failures",                   1,      "d"),
    ("logic_cases",           "slice",       "logic",       "cases",                      1,      "d"),
    ("reset_unknowns",        "slice",       "logic",       "reset_unknowns",             1,      "d"),
    ("code_line_cases",       "slice",       "logic",       "code_line_cases",            1,      ",d"),
    ("code_wrong_loads",      "slice",       "logic",       "code_wrong_loads",           1,      "d"),
    ("code_pairs_not_restored", "slice",     "logic",       "code_pairs_not_restored",    1,      "d"),
    ("replica_codes_checked", "slice",       "logic",       "replica_codes_checked",      1,      "d"),
    ("replica_code_errors",   "slice",       "logic",       "replica_code_errors",        1,      "d"),
    ("setup_slack_slow",      "slice",       "flow",        "log_setup_slack_slow_ns",    1,      ".3f"),
    ("setup_slack_fast",      "slice",       "flow",        "log_setup_slack_fast_ns",    1,      ".3f"),
    ("hold_slack_slow",       "slice",       "flow",        "log_hold_slack_slow_ns",     1,      ".3f"),
    ("hold_slack_fast",       "slice",       "flow",        "log_hold_slack_fast_ns",     1,      ".3f"),
    ("drc_violations",        "slice",       "flow",        "drc_violations",             1,      "d"),
    ("antenna_violations",    "slice",       "flow",        "antenna_violations",         1,      "d"),
    ("die_width",             "slice",       "flow",        "log_die_width_um",           1,      ".1f"),
    ("die_height",            "slice",       "flow",        "log_die_height_um",          1,      ".1f"),
    ("cells",                 "slice",       "flow",        "log_cells",                  1,      ",d"),
    ("utilisation",           "slice",       "flow",        "log_utilisation_pct",        1,      ".1f"),
    ("flow_wall",             "slice",       "flow",        "log_wall_seconds",           1,      ".0f"),
    ("leg_pullup",            "terminator",  "legs",        "leg_ohm[0]",                 1,      ".2f"),
    ("leg_pulldown",          "terminator",  "legs",        "leg_ohm[1]",                 1,      ".2f"),
]

# Log lines that carry figures which a bench writes only as text: each named group becomes a
# figure of the bench, and a group named pairs holds "name number" pairs, each a figure under
# the prefix given
LOG_LINES = [
    # bench   pattern                                                                                       prefix of pairs
    ("flow",  r"flow: slow corner, setup slack (?P<log_setup_slack_slow_ns>\S+) ns, hold slack (?P<log_hold_slack_slow_ns>\S+) ns", None),
    ("flow",  r"flow: fast corner, setup slack (?P<log_setup_slack_fast_ns>\S+) ns, hold slack (?P<log_hold_slack_fast_ns>\S+) ns", None),
    ("flow",  r"flow: die (?P<log_die_width_um>\S+) x (?P<log_die_height_um>\S+) um, (?P<log_cells>\S+) cells, "
              r"utilisation (?P<log_utilisation_pct>\S+) %",                                               None),
    ("flow",  r"flow: (?P<log_wall_seconds>\S+) s wall, \S+ CPU s",                                        None),
    ("lane",  r"lane: link steps, CPU seconds by step: (?P<pairs>.*)",                                     "log_step_"),
]

# Planted faults: the configuration, the figure of FIGURES that the fault moves with the bench
# that its run repeats, the corners of that run, and the limit that the figure is held to
FAULTS = [
    # name                          configuration  figure            corners  aimed at                          limit
    ("code_rx_one_frame",           "slice",       "logic_failures", ("tt",), "row `logic_failures`, logic",    "0"),
    ("delay_line_fine_bit1_units",  "slice",       "margin_early",   CORNERS, "row `margin_early`, link",       "0.12 UI"),
    ("zq_replica_pd_m0_units",      "slice",       "term_ohm",       CORNERS, "row `term_ohm`, calibration",    "45 to 55 Ω"),
    ("pad_contact_left_out",        "terminator",  None,             (),      "LVS of the terminator",          ""),
]

# CI's time on its 8 cores: the bounds keep a 2-core machine within CI's limit, the aims leave room
BOUND_WALL_MINUTES = 40
BOUND_CPU_MINUTES = 150
AIM_WALL_MINUTES = 30
AIM_CPU_MINUTES = 100
LIMIT_MINUTES = 120
SMALL_CORES = 2

# Architecture's trained-timing terms, and the supply range of the corners
ARCHITECTURE_DUTY_PS = 20
ARCHITECTURE_APERTURE_PS = 20
SUPPLY_RANGE_MV = 1890 - 1710
MARGIN_LIMIT_UI = 0.12
DRIFT_LIMIT_UI = 0.06


# Run folders

def number(text, where):
    if not NUMBER.fullmatch(text):
        raise RunError(f"{where} is '{text}', not a number")
    return float(text)


def read_log(path, bench):
    """{figure: [printed texts]} of a bench's log: its "name = number" lines and the figures of
    LOG_LINES."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such log")
    found = {}
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    for line in lines:
        match = LINE.fullmatch(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
            continue
        for name, pattern, prefix in LOG_LINES:
            if name != bench:
                continue
            match = re.fullmatch(pattern, line.strip())
            if not match:
                continue
            for group, text in match.groupdict().items():
                if group != "pairs":
                    found.setdefault(group, []).append(text)
                    continue
                words = text.split()
                if len(words) % 2:
                    raise RunError(f"{path}: the pairs in '{line.strip()}' do not pair up")
                for key, value in zip(words[0::2], words[1::2]):
                    found.setdefault(prefix + key, []).append(value)
    return found


def read_report(folder):
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError:
        raise RunError(f"{path}: no report, so the run is not whole") from None
    except ValueError as error:
        raise RunError(f"{path}: not JSON ({error})") from None
    if report.get("verdict") not in ("PASS", "OPEN", "FAIL"):
        raise RunError(f"{path}: verdict {report.get('verdict')!r}, so the run is not whole")
    if report.get("not_run"):
        raise RunError(f"{path}: checks not run: {', '.join(report['not_run'])}")
    if not isinstance(report.get("checks"), dict) or "spec" not in report["checks"]:
        raise RunError(f"{path}: no spec check")
    return report


def times_seconds(text, where):
    """User and system seconds of one line of the shell's times, such as '5m47.558s 0m21.437s'."""
    parts = re.fullmatch(r"(\d+)m(\d+[.,]?\d*)s (\d+)m(\d+[.,]?\d*)s", text)
    if not parts:
        raise RunError(f"{where} is '{text}', not the shell's times")
    user = int(parts.group(1)) * 60 + float(parts.group(2).replace(",", "."))
    system = int(parts.group(3)) * 60 + float(parts.group(4).replace(",", "."))
    return user + system


def read_time(path):
    """CI's wall seconds, its CPU seconds (user and system of the shell and of every command that it
    ran), its cores and its commit, from the file that .ci/run writes."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: no CI time file")
    found = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.startswith("#"):
                continue
            match = LINE.fullmatch(line.rstrip("\n"))
            if not match:
                raise RunError(f"{path}: unread line '{line.strip()}'")
            if match.group(1) in found:
                raise RunError(f"{path}: {match.group(1)} given twice")
            found[match.group(1)] = match.group(2)
    for key in ("wall_seconds", "cores", "shell_times", "children_times"):
        if key not in found:
            raise RunError(f"{path}: no {key}")
    return {
        "wall_seconds": number(found["wall_seconds"], f"{path}: wall_seconds"),
        "cores": number(found["cores"], f"{path}: cores"),
        "cpu_seconds": sum(times_seconds(found[key], f"{path}: {key}") for key in ("shell_times", "children_times")),
        "commit": found.get("commit", ""),
    }


class Run:
    """The figures of a CI run: the slice's and the terminator's sign-off folders and CI's time."""

    def __init__(self, slice_folder, terminator_folder, time_path, commit):
        if not COMMIT.fullmatch(commit):
            raise RunError(f"commit '{commit}' is not a commit's hash")
        self.commit = commit
        self.folders = {"slice": slice_folder, "terminator": terminator_folder}
        self.reports = {name: read_report(folder) for name, folder in self.folders.items()}
        for name in ("slice", "terminator"):
            for part in ("values.csv", "table.md"):
                if not os.path.isfile(os.path.join(self.folders[name], "spec", part)):
                    raise RunError(f"{self.folders[name]}: no spec/{part}, so the run is not whole")
        self.time = read_time(time_path)
        recorded = self.time["commit"]
        if recorded and not recorded.startswith(commit):
            raise RunError(f"{time_path}: the run is of commit {recorded}, not {commit}")

        self.logs = {}
        for configuration, benches in BENCHES.items():
            for bench, points in benches.items():
                for point in points:
                    folder = os.path.join(self.folders[configuration], "spec", bench, point)
                    if not os.path.isdir(folder):
                        raise RunError(f"{folder}: no bench folder, so the run is not whole")
                    path = os.path.join(folder, LOGS[configuration])
                    self.logs[configuration, bench, point] = (path, read_log(path, bench))

        self.faults = {}
        for name, configuration, figure, corners, _, _ in FAULTS:
            items = self.reports[configuration]["checks"].get("faults", {}).get("items", [])
            found = [item for item in items if item.get("name") == name]
            if len(found) != 1:
                raise RunError(f"{self.folders[configuration]}/report.json: {len(found)} items for the fault {name}")
            runs = {}
            if figure is not None:
                bench = self.figure(figure)[2]
                for corner in corners:
                    path = os.path.join(self.folders[configuration], "faults", name, "run", "spec", bench, corner,
                                        LOGS[configuration])
                    runs[corner] = (path, read_log(path, bench))
            self.faults[name] = (found[0], runs)

    # figures

    @staticmethod
    def figure(name):
        for entry in FIGURES:
            if entry[0] == name:
                return entry
        raise RunError(f"no figure {name} in the generator's table")

    @staticmethod
    def printed(path, found, figure):
        """The one printed text of a figure, or of NAME[i] the i-th of as many as the table takes."""
        match = re.fullmatch(r"(\w+)\[(\d+)\]", figure)
        base, index = (match.group(1), int(match.group(2))) if match else (figure, 0)
        expected = 1
        if match:
            expected = len({entry[3] for entry in FIGURES if re.fullmatch(rf"{base}\[\d+\]", entry[3])})
        texts = found.get(base, [])
        if not texts:
            raise RunError(f"{path}: no figure {base}")
        if len(texts) != expected:
            raise RunError(f"{path}: figure {base} printed {len(texts)} times, not {expected}")
        return texts[index]

    def value(self, name, point):
        _, configuration, bench, figure, factor, shape = self.figure(name)
        if (configuration, bench, point) not in self.logs:
            raise RunError(f"figure {name}: bench {bench} has no run at {point}")
        path, found = self.logs[configuration, bench, point]
        return checked(self.printed(path, found, figure), f"{path}: figure {figure}", factor, shape)

    def show(self, name, point):
        return shown(self.value(name, point), self.figure(name)[5])

    def corners(self, name):
        return {corner: self.value(name, corner) for corner in CORNERS}

    def fault_value(self, name, corner):
        """A fault run's figure, or None where its bench stopped before printing it."""
        entry = next(entry for entry in FAULTS if entry[0] == name)
        _, _, _, figure, factor, shape = self.figure(entry[2])
        path, found = self.faults[name][1][corner]
        if figure not in found:
            return None
        return checked(self.printed(path, found, figure), f"{path}: figure {figure}", factor, shape)

    # CPU time

    def cpu(self, configuration, bench, point):
        path, found = self.logs[configuration, bench, point]
        return checked(self.printed(path, found, "cpu_seconds"), f"{path}: figure cpu_seconds", 1, ".2f")

    def fault_cpu(self, name, corner):
        path, found = self.faults[name][1][corner]
        return checked(self.printed(path, found, "cpu_seconds"), f"{path}: figure cpu_seconds", 1, ".2f")


def checked(text, where, factor, shape):
    value = number(text, where) * factor
    if shape.endswith("d") and value != int(value):
        raise RunError(f"{where} is '{text}', not a whole number")
    return value


def shown(value, shape):
    """The value in a format of FIGURES, rounded half up from its shortest decimal form, so that a
    printed 1.255 shows as 1.26, with a minus sign and no negative zero."""
    places = 0 if shape.endswith("d") else int(shape.split(".")[1][:-1])
    rounded = Decimal(repr(float(value))).quantize(Decimal(1).scaleb(-places), rounding=ROUND_HALF_UP)
    text = format(rounded, f"{',' if shape.startswith(',') else ''}.{places}f")
    if re.fullmatch(r"-[0.,]+", text):
        text = text[1:]
    return text.replace("-", "\N{MINUS SIGN}")


# Prose

def listed(words):
    words = list(words)
    if len(words) <= 1:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def counted(count):
    words = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")
    return words[count] if count < len(words) else str(count)


def at_corners(corners):
    return "at every corner" if tuple(corners) == CORNERS else "at " + listed(corners)


def each_corner(run, name, unit=""):
    """'a, b and c UNIT at tt, ss and ff'."""
    values = listed(run.show(name, corner) for corner in CORNERS)
    return f"{values}{' ' + unit if unit else ''} at {listed(CORNERS)}"


def minutes(seconds):
    return seconds / 60


# Tables

class CornerView(dict):
    def __init__(self, run, point):
        super().__init__()
        self.run, self.point = run, point

    def __missing__(self, name):
        return self.run.show(name, self.point)


def cells(run, cell, corners):
    return [cell.format_map(CornerView(run, corner)) if corner in corners else "" for corner in CORNERS]


def markdown_table(header, rows):
    def line(row):
        return "|" + "|".join(f" {cell} " if cell else " " for cell in row) + "|"
    return "\n".join([line(header), "|" + "---|" * len(header)] + [line(row) for row in rows])


def wrapped(text, indent=""):
    """A paragraph or a bullet, wrapped as the documents are."""
    return textwrap.fill(text, width=110, subsequent_indent=indent, break_long_words=False, break_on_hyphens=False)


def rst_table(header, rows, title=None):
    lines = [".. list-table::" + (f" {title}" if title else ""), "   :header-rows: 1", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + cell if cell else ("   * -" if index == 0 else "     -"))
    return "\n".join(lines)


TERMINATOR_SOURCE = "extracted terminator, schematic elsewhere"

# README's results table: the figure, its cell at each corner (names of FIGURES in braces), the
# corners that it has, its limit and its source
README_ROWS = [
    ("write PRBS7 errors / bits compared", "{write_errors} / {write_bits}", CORNERS,
     "0 errors, at least 127 bits", f"{TERMINATOR_SOURCE}; lane"),
    ("read PRBS7 errors / bits compared", "{read_errors} / {read_bits}", CORNERS,
     "0 errors, at least 127 bits", f"{TERMINATOR_SOURCE}; lane"),
    ("write eye at the receiver pad (mV / UI)", "{write_eye_mv} / {write_eye_ui}", CORNERS,
     "350 mV and 0.55 UI at ss", f"{TERMINATOR_SOURCE}; lane"),
    ("PDA eye at the pad against the lane's, over the smaller (%)", "{pda_error}", CORNERS, "20",
     "model against the lane"),
    ("write energy (pJ/bit)", "{write_energy}", CORNERS, "35 (stretch)", f"{TERMINATOR_SOURCE}; lane"),
    ("slicer sampling instant less its eye centre, lane against model, larger slicer (UI)", "{sampling_phase_error}",
     CORNERS, "−0.05 to 0.05 (project)", "lane against the model at the trained code"),
    ("slicer-input eye at the sampling instant, lane / model (mV)", "{slicer_eye} / {model_slicer_eye}", CORNERS, "",
     "lane and model, printed"),
    ("trained margin, early / late (UI)", "{margin_early} / {margin_late}", CORNERS, "0.12", "model estimate, link"),
    ("worse margin after the worse of a 40 °C rise and fall and the die's supply noise (UI)", "{margin_drift}", CORNERS,
     "0.06 (project)", "model estimate, link, with the sso bench's noise"),
    ("drift from a rise / fall of up to 40 °C inside 0 to 110 °C, and from the die's supply noise (UI)",
     "{drift_rise} / {drift_fall}, {drift_supply}", CORNERS, "", "model estimate, link"),
    ("VDDQ change since training that leaves 0.06 UI, linear / from a direct run at the other supply limit (mV)",
     "{supply_allowance} / {supply_allowance_direct}", CORNERS, "", "model estimate and schematic, link"),
    ("idle exit to the first error-free word (word clocks)", "{idle_exit_model}", CORNERS, "16",
     "logic on the model, link"),
    ("trained strobe code / bit slip", "{trained_code} / {trained_slip}", CORNERS, "", "logic on the model, link"),
    ("training time (word clocks)", "{train_cycles}", CORNERS, "", "logic on the model, link"),
    ("predicted against direct strobe codes, worst / at the trained code (ps)", "{prediction_error} / {trained_code_error}",
     CORNERS, "", "schematic, link"),
    ("strobe delay range, code 0 to 127 (ps)", "{delay_range}", CORNERS, "1250 (project)", "schematic, link"),
    ("strobe duty error at the far receiver (ps)", "{strobe_duty}", CORNERS, "20 (project)", "schematic, link"),
    ("strobe skew, nearest to farthest receiver (ps)", "{strobe_skew}", CORNERS, "15 (project)", "schematic, link"),
    ("receiver offset at the pad, mean / σ of 32 samples (mV)", "{rx_offset_mean} / {rx_offset_sigma}", CORNERS, "",
     "schematic, preamp with both slicers on the spine; link"),
    ("voltage budget at the pad, offset + noise + VREF error (mV), and the preamp's gain to the slicer",
     "{budget_offset_pad} + {budget_noise_pad} + {budget_vref_pad}, × {budget_gain}", CORNERS, "", "model, link"),
    ("timing budget each side (ps)", "{budget_timing}", CORNERS, "", "model, link"),
    ("termination at VDDQ/2 (Ω)", "{term_ohm}", CORNERS, "45 to 55", "extracted terminator, mirror straps; calibration"),
    ("pull-up / pull-down leg deviation, 20 to 80 % of VDDQ (%)", "{pullup_dev} / {pulldown_dev}", CORNERS, "15",
     "extracted terminator; calibration"),
    ("pad return loss, 50 to 800 MHz (dB)", "{return_loss}", CORNERS, "10 (14 stretch)",
     "extracted terminator, schematic receiver and driver, supply network; calibration"),
    ("code-update glitch, one leg at a time (mV)", "{glitch}", CORNERS, "50",
     "extracted terminator, schematic receiver and driver, supply network; calibration"),
    ("both legs at code 13, pull-up / pull-down (Ω)", "{leg_pullup} / {leg_pulldown}", CORNERS, "79 to 131 (project)",
     "extracted terminator alone; `signoff/terminator.toml`"),
    ("start of calibration to held codes (word clocks)", "{lock_cycles}", CORNERS, "512", "logic on the model, calibration"),
    ("held codes, pull-up / pull-down", "{pu_code} / {pd_code}", CORNERS, "between 2 and 29",
     "logic on the model, calibration"),
    ("idle supply current (µA)", "{idle_current}", CORNERS, "25 (project)",
     "extracted terminator, schematic elsewhere, decap bank; lane"),
    ("first word after the idle exit, bit errors / bits compared", "{idle_word_errors} / {idle_word_bits}", CORNERS,
     "0 errors (project)", "lane and RTL"),
    ("idle exit on the lane, and its difference from the model (word clocks)", "{idle_exit_lane}, {idle_exit_difference}",
     CORNERS, "16, and −1 to 1 (project)", "lane and RTL"),
    ("die supply noise, VDDQ − VSSQ peak to peak (mV)", "{supply_noise}", CORNERS, "50 (project)",
     "schematic drivers, extracted terminators; sso"),
    ("die VSSQ against the board, peak to peak (mV)", "{ground_bounce}", CORNERS, "stated", "sso"),
    ("written victim's pad less VREF at its sampling instants (mV)", "{vref_error}", CORNERS, "30 (project)", "sso"),
    ("held read pin's noise at the controller, share of the read eye (%)", "{quiet_pin}", CORNERS, "10 (project)", "sso"),
    ("victim's read eye alone / with aggressors (mV), and its closure (%)",
     "{sso_eye_alone} / {sso_eye}, {sso_eye_closure}", CORNERS, "", "sso"),
    ("decap bank: capacitance (nF), series resistance (mΩ)", "{decap_nf}, {decap_esr}", CORNERS, "", "sso"),
    ("logic bench failures / cases, unknown output bits after reset", "{logic_failures} / {logic_cases}, {reset_unknowns}",
     ("tt",), "0 failures, at least 8 cases, 0", "RTL on the model, logic"),
    ("code line sweep: cases, wrong codes loaded, pairs not restored",
     "{code_line_cases}, {code_wrong_loads}, {code_pairs_not_restored}", ("tt",), "0 and 0 (project)", "RTL, logic"),
    ("replica lines at the logic's ports: codes of both legs checked, not the thermometer of their count",
     "{replica_codes_checked}, {replica_code_errors}", ("tt",), "0 (project)", "RTL, logic"),
]

# Datasheet's electrical characteristics, as above
DATASHEET_ROWS = [
    ("termination at VDDQ/2 with the held codes (Ω)", "{term_ohm}", CORNERS, "45 to 55", "extracted terminator, calibration"),
    ("leg deviation from 20 to 80 % of VDDQ, pull-up / pull-down (%)", "{pullup_dev} / {pulldown_dev}", CORNERS, "15",
     "extracted terminator, calibration"),
    ("pad return loss, 50 to 800 MHz (dB)", "{return_loss}", CORNERS, "10", "extracted terminator, calibration"),
    ("receiver input step at a one-code update (mV)", "{glitch}", CORNERS, "50", "extracted terminator, calibration"),
    ("write eye at the receiver pad (mV / UI)", "{write_eye_mv} / {write_eye_ui}", CORNERS, "350 mV and 0.55 UI", "lane"),
    ("write PRBS7 bit errors / bits compared", "{write_errors} / {write_bits}", CORNERS, "0", "lane"),
    ("read PRBS7 bit errors / bits compared", "{read_errors} / {read_bits}", CORNERS, "0", "lane"),
    ("write energy (pJ/bit)", "{write_energy}", CORNERS, "", "lane"),
    ("idle supply current, both slices, VREF, bias and PIC (µA)", "{idle_current}", CORNERS, "25",
     "lane, mean of a 1 µs hold, with the PIC from its own 1 µs hold"),
    ("first word after the idle exit, bit errors / bits compared", "{idle_word_errors} / {idle_word_bits}", CORNERS, "0",
     "lane and RTL"),
    ("trained margin, early / late (UI)", "{margin_early} / {margin_late}", CORNERS, "0.12", "model estimate, link"),
    ("worse margin after the worse of a 40 °C rise and fall inside 0 to 110 °C, with the die's supply noise (UI)",
     "{margin_drift}", CORNERS, "0.06", "model estimate, link"),
    ("VDDQ change since training that leaves 0.06 UI, linear / from a direct run at the other supply limit (mV)",
     "{supply_allowance} / {supply_allowance_direct}", CORNERS, "", "model estimate and schematic, link"),
    ("slicer sampling instant less its eye centre, lane against model (UI)", "{sampling_phase_error}", CORNERS,
     "−0.05 to 0.05", "lane against the model"),
    ("receiver offset at the pad, mean / σ (mV)", "{rx_offset_mean} / {rx_offset_sigma}", CORNERS, "",
     "schematic, 32 fixed-seed samples, link"),
    ("strobe duty error at the far receiver (ps)", "{strobe_duty}", CORNERS, "20 (project)", "schematic, link"),
    ("strobe skew, nearest to farthest receiver (ps)", "{strobe_skew}", CORNERS, "15 (project)", "schematic, link"),
    ("die VDDQ − VSSQ, peak to peak, byte switching (mV)", "{supply_noise}", CORNERS, "50 (project)",
     "schematic drivers, extracted terminators, sso"),
    ("die VSSQ against the board, peak to peak (mV)", "{ground_bounce}", CORNERS, "", "sso"),
    ("written pad less VREF at the sampling instants, byte switching (mV)", "{vref_error}", CORNERS, "30 (project)", "sso"),
    ("held read pin's noise at the controller, share of the read eye (%)", "{quiet_pin}", CORNERS, "10 (project)", "sso"),
]

LATENCY_ROWS = [
    ("start of calibration to held codes", "{lock_cycles}", CORNERS, "512", "logic on the model, calibration bench"),
    ("training, from its start to the stored code", "{train_cycles}", CORNERS, "", "logic on the model, link bench"),
    ("idle exit to the first error-free word", "{idle_exit_lane}", CORNERS, "16", "transistor lane and RTL, lane bench"),
]


def rendered(run, rows):
    return [[label, *cells(run, cell, corners), limit, source] for label, cell, corners, limit, source in rows]


# Blocks

def run_name(run, article="the "):
    return f"{article}CI run of commit {run.commit}"


def failing_items(report, quote="`"):
    """(words, pending) of every item of a report that did not pass."""
    found = []
    for check, result in report["checks"].items():
        for item in result.get("items", []):
            if item.get("status") == "pass":
                continue
            name = item.get("name", "")
            if check == "faults":
                words = f"the planted fault {quote}{name}{quote}"
            elif check == "spec":
                words = f"row {quote}{name}{quote}"
            else:
                words = f"{quote}{check}:{name}{quote}"
            found.append((words, "pending" in item))
    return found


def rows_held(report):
    """The slice's rows and those that fail somewhere."""
    items = report["checks"]["spec"].get("items", [])
    if any(item.get("name") == "run" for item in items):
        raise RunError("the spec check could not run, so the run is not whole")
    rows = [item for item in items if item.get("name") != "corners" and not item.get("name", "").startswith("pending/")]
    return len(rows), [item["name"] for item in rows if item.get("status") != "pass"]


def verdict_sentence(report, what):
    verdict = report["verdict"]
    sentence = f"{what} ends **SIGNOFF {verdict}**"
    if verdict == "PASS":
        return sentence + "."
    failing = failing_items(report)
    pending = [words for words, listed_ in failing if listed_]
    other = [words for words, listed_ in failing if not listed_]
    parts = []
    if pending:
        parts.append(f"{listed(pending)}, on the pending list (`signoff/pending`)")
    if other:
        parts.append(f"{listed(other)}, not on the pending list")
    return sentence + ", not signed off: what fails is " + ", and ".join(parts) + "."


def fault_counts(run):
    caught = [name for name, _, _, _, _, _ in FAULTS if run.faults[name][0].get("status") == "pass"]
    missed = [name for name, _, _, _, _, _ in FAULTS if name not in caught]
    return caught, missed


def readme_summary(run):
    total, failing = rows_held(run.reports["slice"])
    if failing:
        rows = (f"{total - len(failing)} of its {total} rows hold at every corner, and {listed(f'`{name}`' for name in failing)}"
                f" {'does' if len(failing) == 1 else 'do'} not")
    else:
        rows = f"all {total} rows hold at every corner, the specification's and the project's own"
    caught, missed = fault_counts(run)
    faults = (f"Of {counted(len(FAULTS))} planted faults, each a patch applied to a copy, {counted(len(caught))} "
              f"{'was' if len(caught) == 1 else 'were'} caught")
    if missed:
        faults += f" and {listed(f'`{name}`' for name in missed)} {'was' if len(missed) == 1 else 'were'} not"
    terminator = verdict_sentence(run.reports["terminator"], "The terminator's configuration")
    return wrapped(f"The figures below are from {run_name(run)} (`.ci/run`, which runs `signoff run` on "
                   f"`signoff/terminator.toml` and `signoff/epidot.toml`). {terminator} In the slice's, {rows}. "
                   f"{verdict_sentence(run.reports['slice'], 'That configuration')} {faults} (table under Sign-off).")


def margin_sentence(run):
    worse = {corner: min(run.value("margin_early", corner), run.value("margin_late", corner)) for corner in CORNERS}
    corner = min(worse, key=worse.get)
    drift = run.corners("margin_drift")
    drift_corner = min(drift, key=drift.get)
    early = "hold with" if worse[corner] >= MARGIN_LIMIT_UI else "fall to"
    late = "hold with" if drift[drift_corner] >= DRIFT_LIMIT_UI else "fall to"
    return (f"The trained margins {early} {shown(worse[corner], '.3f')} UI on the worse side at {corner} against "
            f"{MARGIN_LIMIT_UI} UI, and after drift they {late} {run.show('margin_drift', drift_corner)} UI at "
            f"{drift_corner} against {DRIFT_LIMIT_UI} UI.")


def vref_sentence(run):
    short = {corner: run.value("vref_error", corner) - run.value("budget_vref_pad", corner) for corner in CORNERS}
    under = [corner for corner in CORNERS if short[corner] > 0]
    text = (f"The link charges a VREF error at the pad of {each_corner(run, 'budget_vref_pad', 'mV')}, and the sso bench "
            f"of the same run measured {listed(run.show('vref_error', corner) for corner in CORNERS)} mV")
    if len(under) == 1:
        return text + f", so at {under[0]} the link charges {shown(short[under[0]], '.1f')} mV less than was measured."
    if under:
        largest = max(under, key=short.get)
        return text + (f", so the link charges less than was measured {at_corners(under)}, by up to "
                       f"{shown(short[largest], '.1f')} mV at {largest}.")
    return text + ", so the link charges at least the measured error at every corner."


def terms_over(run):
    """(figure, words, term, corners over the term) of the duty error and the aperture window."""
    found = []
    for name, owner, words, term in (("aperture", "slicer's", "aperture window", ARCHITECTURE_APERTURE_PS),
                                     ("strobe_duty", "strobe's", "duty error", ARCHITECTURE_DUTY_PS)):
        found.append((name, f"{owner} {words}", term, [corner for corner in CORNERS if run.value(name, corner) > term]))
    return found


def budget_sentence(run):
    terms = (f"{ARCHITECTURE_APERTURE_PS} ps for each" if ARCHITECTURE_APERTURE_PS == ARCHITECTURE_DUTY_PS
             else f"{ARCHITECTURE_APERTURE_PS} and {ARCHITECTURE_DUTY_PS} ps")
    text = (f"At {listed(CORNERS)} the slicer's aperture window at the far receiver is "
            f"{listed(run.show('aperture', corner) for corner in CORNERS)} ps wide and the strobe's duty error there "
            f"{listed(run.show('strobe_duty', corner) for corner in CORNERS)} ps, against the architecture's {terms}")
    over = [(words, corners) for _, words, _, corners in terms_over(run) if corners]
    if over:
        text += ", so " + " and ".join(f"the {words.split(' ', 1)[1]} is over its term {at_corners(corners)}"
                                       for words, corners in over)
    else:
        text += ", and both are within their terms"
    return text + ". The link budgets half of each on each side, with the whole skew."


def readme_table(run):
    samples = [run.value("term_ohm", sample) for sample in SAMPLES]
    mismatch = (f"The {counted(len(SAMPLES))} fixed-seed mismatch samples of the calibration bench at tt give "
                f"{shown(min(samples), '.2f')} to {shown(max(samples), '.2f')} Ω (row `term_ohm_mismatch`, limit 45 to 55 Ω).")
    table = markdown_table(["figure", "tt", "ss", "ff", "limit", "source"], rendered(run, README_ROWS))
    return "\n\n".join([table, wrapped(mismatch), wrapped(f"{margin_sentence(run)} {vref_sentence(run)}"),
                        wrapped(budget_sentence(run))])


def flow_rows(run):
    return [
        ["worst setup slack (ns)", run.show("setup_slack_slow", "tt"), run.show("setup_slack_fast", "tt"), "0"],
        ["worst hold slack (ns)", run.show("hold_slack_slow", "tt"), run.show("hold_slack_fast", "tt"), "0"],
        ["detailed-route violations", run.show("drc_violations", "tt"), "", "0"],
        ["antenna violations", run.show("antenna_violations", "tt"), "", "0"],
    ]


FLOW_HEADER = ["figure", "ss, 1.60 V, 100 °C", "ff, 1.95 V, −40 °C", "limit"]


def die_sentence(run):
    return (f"The die is {run.show('die_width', 'tt')} × {run.show('die_height', 'tt')} µm with {run.show('cells', 'tt')} "
            f"cells at {run.show('utilisation', 'tt')} % utilisation")


def readme_flow(run):
    rows = [row[:3] + [row[3], "routed logic, OpenRCX parasitics; flow" if index < 2 else "flow"]
            for index, row in enumerate(flow_rows(run))]
    rows[3][0] = "antenna violations (`check_antennas`)"
    return markdown_table(FLOW_HEADER + ["source"], rows)


def readme_die(run):
    return wrapped(f"{die_sentence(run)} (flow bench in {run_name(run)}).")


def readme_strobe(run):
    rows = [
        ["duty error at the far receiver (ps)", *cells(run, "{strobe_duty}", CORNERS), "20 (project)"],
        ["skew, nearest to farthest receiver (ps)", *cells(run, "{strobe_skew}", CORNERS), "15 (project)"],
        ["slicer aperture window at the far receiver (ps)", *cells(run, "{aperture}", CORNERS), ""],
        ["lane's link steps, CPU seconds (strobe table, direct strobe point, slicer)",
         *cells(run, "{lane_strobe_table}, {lane_strobe_direct}, {lane_slicer}", CORNERS), ""],
    ]
    return markdown_table([f"figure, {run_name(run, '')}", "tt", "ss", "ff", "limit"], rows)


def readme_decap(run):
    rows = [
        ["capacitance (nF)", *cells(run, "{decap_nf}", CORNERS)],
        ["series resistance (mΩ)", *cells(run, "{decap_esr}", CORNERS)],
        ["leakage (µA)", *cells(run, "{decap_leakage}", CORNERS)],
    ]
    return markdown_table([f"decap bank, {run.show('decap_tiles', 'tt')} tiles, {run_name(run, '')}", "tt", "ss", "ff"], rows)


def fault_rows(run):
    rows = []
    for name, configuration, figure, corners, aimed, limit in FAULTS:
        item, _ = run.faults[name]
        values = []
        for corner in CORNERS:
            if corner not in corners:
                values.append("")
                continue
            value = run.fault_value(name, corner)
            values.append("no value, the bench stopped" if value is None else shown(value, run.figure(figure)[5]))
        if item.get("status") == "pass":
            verdict = "caught"
        else:
            verdict = "not caught" + (", on the pending list" if "pending" in item else "")
        where = " (`signoff/terminator.toml`)" if configuration == "terminator" else ""
        rows.append([f"`{name}`{where}", aimed, *values, limit, verdict])
    return rows


def readme_faults(run):
    return (f"In {run_name(run)}, each fault's figure at the corners that its run repeats:\n\n"
            + markdown_table(["planted fault", "aimed at", "tt", "ss", "ff", "limit", "verdict"], fault_rows(run)))


# CPU time

def cpu_table(run):
    """Rows (label, {column: CPU seconds}, total) of the slice's benches and planted faults. A bench
    that no corner bears on, and its fault, fill only the last column."""
    def row(label, bench, seconds):
        columns = {}
        for point, value in seconds:
            column = "all" if BENCHES["slice"][bench] == ("tt",) else point if point in CORNERS else "samples"
            columns[column] = columns.get(column, 0.0) + value
        return label, columns, sum(columns.values())

    rows = [row(bench, bench, [(point, run.cpu("slice", bench, point)) for point in points])
            for bench, points in BENCHES["slice"].items()]
    for name, configuration, figure, corners, _, _ in FAULTS:
        if configuration == "slice":
            bench = run.figure(figure)[2]
            rows.append(row(f"fault `{name}` ({bench})", bench, [(corner, run.fault_cpu(name, corner)) for corner in corners]))
    return rows


def longest_chain(run):
    """(seconds, words) of the longest chain on two cores: the longest bench run at one corner or
    sample (a threaded bench at half its CPU time), then the longest fault's runs one after another."""
    longest = max(((run.cpu("slice", bench, point) / (SMALL_CORES if bench in THREADED else 1), bench, point)
                   for bench, points in BENCHES["slice"].items() for point in points), key=lambda entry: entry[0])
    faults = []
    for name, configuration, figure, corners, _, _ in FAULTS:
        if configuration == "slice":
            faults.append((sum(run.fault_cpu(name, corner) for corner in corners), name, len(corners)))
    fault = max(faults, key=lambda entry: entry[0])
    seconds = longest[0] + fault[0]
    bench_words = f"the {longest[1]} bench at {longest[2].replace('_', ' ')}, {shown(longest[0], '.0f')} s"
    if longest[1] in THREADED:
        bench_words += " (half its CPU time, because its tools use both cores)"
    fault_words = (f"then the {counted(fault[2])} run{'s' if fault[2] > 1 else ''} of the planted fault `{fault[1]}`, "
                   f"{shown(fault[0], '.0f')} s")
    return seconds, f"{bench_words}, {fault_words}"


def two_core_estimate(run):
    """(seconds, which) of the 2-core estimate: CPU over two or the longest chain, whichever is longer."""
    half = run.time["cpu_seconds"] / SMALL_CORES
    chain, _ = longest_chain(run)
    return (half, "half") if half >= chain else (chain, "chain")


def budget_met(wall, cpu, wall_limit, cpu_limit, kind):
    """How a run's wall and CPU minutes stand against one pair of limits, the bounds or the aims."""
    wall_words, cpu_words = f"{wall_limit} minutes of wall time", f"{cpu_limit} CPU minutes"
    wall_met, cpu_met = wall <= wall_limit, cpu <= cpu_limit
    if wall_met and cpu_met:
        return f"meets both {kind}s, {wall_words} and {cpu_words}"
    if not wall_met and not cpu_met:
        return f"misses both {kind}s, {wall_words} and {cpu_words}"
    met, missed = (wall_words, cpu_words) if wall_met else (cpu_words, wall_words)
    return f"meets the {kind} of {met} and misses that of {missed}"


def ci_budget_sentence(wall, cpu):
    bounds = budget_met(wall, cpu, BOUND_WALL_MINUTES, BOUND_CPU_MINUTES, "bound")
    aims = budget_met(wall, cpu, AIM_WALL_MINUTES, AIM_CPU_MINUTES, "aim")
    return f"It {bounds}, and {aims}."


def readme_ci_time(run):
    time = run.time
    wall, cpu = minutes(time["wall_seconds"]), minutes(time["cpu_seconds"])
    rows = cpu_table(run)
    benches = sum(total for _, _, total in rows)
    if benches > time["cpu_seconds"]:
        raise RunError(f"the benches' CPU seconds ({benches:.0f}) exceed CI's ({time['cpu_seconds']:.0f}), "
                       "so the time file is not this run's")
    checks = run.reports["slice"]["checks"]
    first = (f"{run_name(run, 'The ')} took {shown(time['wall_seconds'], 'd')} s ({shown(wall, '.0f')} minutes) of wall "
             f"time on {shown(time['cores'], 'd')} cores and {shown(cpu, '.1f')} CPU minutes, user and system "
             f"(`build/ci_time.txt`). {ci_budget_sentence(wall, cpu)} Of its wall time the slice's rows took "
             f"{shown(checks['spec'].get('seconds', 0), '.0f')} s and its planted faults "
             f"{shown(checks.get('faults', {}).get('seconds', 0), '.0f')} s (the checks' times in `report.json`), and "
             f"the flow bench took {run.show('flow_wall', 'tt')} s while it shared the cores.")

    estimate, _ = two_core_estimate(run)
    chain, chain_words = longest_chain(run)
    half = time["cpu_seconds"] / SMALL_CORES
    second = (f"On {SMALL_CORES} cores its work needs at least {shown(minutes(estimate), '.0f')} minutes, "
              f"{'within' if minutes(estimate) <= LIMIT_MINUTES else 'past'} CI's limit of {LIMIT_MINUTES} minutes: "
              f"the longer of half its CPU time, {shown(minutes(half), '.0f')} minutes, and its longest chain, "
              f"{shown(minutes(chain), '.0f')} minutes. `signoff run` starts the planted faults only after every row's "
              f"bench has finished, and a fault reruns its bench at each corner, so the chain is the longest bench "
              f"run at one corner or sample and then the longest fault's runs one after another: here {chain_words}.")

    def seconds(value):
        return shown(value, ".0f")

    table_rows = [[label, *(seconds(columns[key]) if key in columns else "" for key in (*CORNERS, "samples")),
                   seconds(total)] for label, columns, total in rows]
    table_rows.append(["benches and faults", "", "", "", "", seconds(benches)])
    table_rows.append(["the rest: `make test`, the terminator's layout, extraction and sign-off, and signoff's own work",
                       "", "", "", "", seconds(time["cpu_seconds"] - benches)])
    table_rows.append(["CI, user and system", "", "", "", "", seconds(time["cpu_seconds"])])
    table = markdown_table(["CPU seconds", "tt", "ss", "ff", f"{counted(len(SAMPLES))} mismatch samples", "all"], table_rows)
    return "\n\n".join([wrapped(first), wrapped(second), "CPU seconds of each bench as it printed them:", table])


# Datasheet

def datasheet_latencies(run):
    differences = [run.value("idle_exit_difference", corner) for corner in CORNERS]
    rows = rendered(run, LATENCY_ROWS)
    if all(difference == 0 for difference in differences):
        rows[2][-1] += "; the model gives the same"
    else:
        worst = max(differences, key=abs)
        rows[2][-1] += f"; the model differs by up to {shown(worst, 'd')}"
    rows.append(["first DQS edge after a write command is taken", "2", "2", "2", "", "RTL (``WRITE_LATENCY``)"])
    header = ["mode", "tt", "ss", "ff", "limit", "source"]
    return (f"All latencies are from {run_name(run)}.\n\n"
            + rst_table(header, rows, "Latencies in word clocks (10 ns)"))


def datasheet_summary(run):
    total, failing = rows_held(run.reports["slice"])
    parts = ["every row holding" if not failing else f"{total - len(failing)} of {total} rows holding"]
    items = failing_items(run.reports["slice"], "``")
    pending = [words for words, on_list in items if on_list]
    other = [words for words, on_list in items if not on_list]
    if pending:
        parts.append(f"{listed(pending)} on the pending list in ``signoff/pending``")
    if other:
        parts.append(f"{listed(other)} failing")
    return wrapped(f"All figures are from {run_name(run)} (``signoff run`` on ``signoff/terminator.toml``, SIGNOFF "
                   f"{run.reports['terminator']['verdict']}, and ``signoff/epidot.toml``, SIGNOFF "
                   f"{run.reports['slice']['verdict']} with {listed(parts)}).")


def datasheet_electrical(run):
    rows = rendered(run, DATASHEET_ROWS)
    samples = [run.value("term_ohm", sample) for sample in SAMPLES]
    rows.insert(1, [f"termination over {counted(len(SAMPLES))} fixed-seed mismatch samples (Ω)",
                    f"{shown(min(samples), '.2f')} to {shown(max(samples), '.2f')}", "", "", "45 to 55",
                    "extracted terminator, calibration"])
    return rst_table(["characteristic", "tt", "ss", "ff", "limit", "source"], rows)


def datasheet_drift(run):
    drift = run.corners("margin_drift")
    drift_corner = min(drift, key=drift.get)
    allowance = {corner: min(run.value("supply_allowance", corner), run.value("supply_allowance_direct", corner))
                 for corner in CORNERS}
    worst = min(allowance, key=allowance.get)
    wide = [corner for corner in CORNERS if allowance[corner] > SUPPLY_RANGE_MV]
    narrow = [corner for corner in CORNERS if corner not in wide]
    if drift[drift_corner] >= DRIFT_LIMIT_UI:
        text = (f"One training holds over a 40 °C change either way with the die's supply noise that the link charges, "
                f"with at least {run.show('margin_drift', drift_corner)} UI left on the worse side ({drift_corner}).")
    else:
        text = (f"One training does not hold over a 40 °C change either way with the die's supply noise that the link "
                f"charges: at {drift_corner} the worse side keeps {run.show('margin_drift', drift_corner)} UI, under "
                f"{DRIFT_LIMIT_UI} UI.")
    text += (f" After that change, VDDQ may move {run.show('supply_allowance', worst)} mV from its value at training "
             f"({worst}) before the worse side falls to {DRIFT_LIMIT_UI} UI, and "
             f"{run.show('supply_allowance_direct', worst)} mV by a direct run of the strobe path at the corner's other "
             f"supply limit.")
    if wide:
        least = min(wide, key=allowance.get)
        text += (f" At {listed(wide)} the allowance is {shown(allowance[least], '.1f')} mV or more, more than the whole "
                 f"supply range of 1.71 to 1.89 V.")
    if narrow:
        text += (f" At {listed(narrow)} a slow drift of VDDQ by more than "
                 f"{listed(shown(allowance[corner], '.1f') for corner in narrow)} mV since training calls for training "
                 f"again.")
    return wrapped(text)


def datasheet_flow(run):
    return "\n\n".join([
        f"Figures are from the flow bench in {run_name(run)}.",
        rst_table(FLOW_HEADER, flow_rows(run)),
        f"{die_sentence(run)}.",
    ])


def datasheet_terms(run):
    bullets = []
    for name, words, term, over in terms_over(run):
        if over:
            values = listed(run.show(name, corner) for corner in over)
            bullets.append(wrapped(f"- The {words} at the far receiver ({values} ps at {listed(over)}) exceeds the "
                                   f"architecture's {term} ps term. The link budgets the measured value.", "  "))
    return "\n".join(bullets)


# Every generated block of each document
README_BLOCKS = {
    "summary": readme_summary,
    "table": readme_table,
    "flow": readme_flow,
    "strobe": readme_strobe,
    "decap": readme_decap,
    "die": readme_die,
    "faults": readme_faults,
    "ci-time": readme_ci_time,
}
DATASHEET_BLOCKS = {
    "latencies": datasheet_latencies,
    "summary": datasheet_summary,
    "electrical": datasheet_electrical,
    "drift": datasheet_drift,
    "flow": datasheet_flow,
    "terms": datasheet_terms,
}


# Markers

def markers(style, name, run=None):
    said = (f"generated by tools/results.py from {run_name(run)}; edit the generator, not this block"
            if run else "")
    if style == "md":
        begin = f"<!-- results:{name} begin: {said} -->"
        return begin, f"<!-- results:{name} end -->"
    return f".. results:{name} begin: {said}", f".. results:{name} end"


def block_pattern(style):
    if style == "md":
        return re.compile(r"^<!-- results:([\w-]+) (begin|end)\b.*-->$")
    return re.compile(r"^\.\. results:([\w-]+) (begin|end)\b.*$")


def fill(text, style, blocks, run, where):
    """The document with every block's text between its markers replaced."""
    pattern = block_pattern(style)
    lines = text.split("\n")
    out, inside, seen = [], None, []
    for line in lines:
        match = pattern.match(line)
        if not match:
            if inside is None:
                out.append(line)
            continue
        name, edge = match.groups()
        if edge == "begin":
            if inside is not None:
                raise RunError(f"{where}: block {name} begins inside block {inside}")
            if name not in blocks:
                raise RunError(f"{where}: block {name} is not one that the generator writes")
            if name in seen:
                raise RunError(f"{where}: block {name} appears twice")
            begin, _ = markers(style, name, run)
            out += [begin, "", blocks[name], ""]
            inside = name
            seen.append(name)
        else:
            if inside != name:
                raise RunError(f"{where}: block {name} ends where it did not begin")
            out.append(markers(style, name)[1])
            inside = None
    if inside is not None:
        raise RunError(f"{where}: block {inside} never ends")
    missing = [name for name in blocks if name not in seen]
    if missing:
        raise RunError(f"{where}: no block {', '.join(missing)}")
    return "\n".join(out)


def generate(run, readme_text, datasheet_text):
    """Both documents' new text; every figure is read before anything is written."""
    readme = {name: function(run) for name, function in README_BLOCKS.items()}
    datasheet = {name: function(run) for name, function in DATASHEET_BLOCKS.items()}
    return (fill(readme_text, "md", readme, run, "README"),
            fill(datasheet_text, "rst", datasheet, run, "datasheet"))


def write(path, text):
    temporary = path + ".new"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--commit", required=True, help="the commit that CI ran, which the documents name")
    parser.add_argument("--signoff", default=os.path.join("build", "signoff"),
                        help="folder of the run's epidot and terminator sign-off folders (default: build/signoff)")
    parser.add_argument("--time", default=os.path.join("build", "ci_time.txt"),
                        help="CI's time file (default: build/ci_time.txt)")
    parser.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    parser.add_argument("--datasheet", default=os.path.join(ROOT, "doc", "datasheet.rst"))
    args = parser.parse_args(argv)
    try:
        run = Run(os.path.join(args.signoff, "epidot"), os.path.join(args.signoff, "terminator"), args.time, args.commit)
        with open(args.readme) as handle:
            readme_text = handle.read()
        with open(args.datasheet) as handle:
            datasheet_text = handle.read()
        readme, datasheet = generate(run, readme_text, datasheet_text)
    except (RunError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    write(args.readme, readme)
    write(args.datasheet, datasheet)
    print(f"results: README and datasheet from {run_name(run)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

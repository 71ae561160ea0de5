import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import logic
from model.measure import prbs7

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests" / "cases" / "logic").glob("*.toml"))


def table(eyes):
    return logic.code_table(eyes)


# training rule

def test_whole_eye_between_two_partial_eyes_is_centred():
    code, slip, status = logic.choose_delay(*table([[0, 35, 3], [48, 90, 4], [103, 127, 5]]))
    assert (code, slip, status) == (69, 4, logic.STATUS_NONE)


def test_lower_eye_wins_when_three_quarters_as_long_in_either_order():
    # lower eye 32 codes, upper 41: 4 * 32 >= 3 * 41, so the lower one is kept
    assert logic.choose_delay(*table([[10, 41, 3], [60, 100, 4]]))[:2] == (25, 5)
    # upper eye the shorter one: the lower, longer one is kept
    assert logic.choose_delay(*table([[10, 50, 3], [70, 101, 4]]))[:2] == (30, 5)
    # lower eye too short: the upper one is kept
    assert logic.choose_delay(*table([[10, 29, 3], [60, 100, 4]]))[:2] == (80, 4)


def test_even_run_centres_on_the_lower_middle_code():
    assert logic.choose_delay(*table([[40, 49, 2]]))[:2] == (44, 6)


def test_eyes_touching_an_end_never_count():
    assert logic.choose_delay(*table([[40, 60, 4], [80, 127, 5]]))[:2] == (50, 4)
    assert logic.choose_delay(*table([[0, 60, 4], [90, 100, 5]]))[:2] == (95, 3)
    assert logic.choose_delay(*table([[0, 60, 4], [61, 127, 5]]))[2] == logic.STATUS_NO_EYE


def test_a_change_of_lag_splits_a_run():
    passes = np.zeros(128, dtype=int)
    passes[20:61] = 1
    lags = np.full(128, 3)
    lags[45:] = 4
    # runs 20..44 (lag 3) and 45..60 (lag 4); 16 codes fall short of three quarters of 25
    assert logic.choose_delay(passes, lags)[:2] == (32, 5)


def test_lags_that_cannot_frame_bit_zero_fail():
    assert logic.choose_delay(*table([[20, 60, 0]]))[2] == logic.STATUS_NO_EYE
    assert logic.choose_delay(*table([[20, 60, 9]]))[2] == logic.STATUS_NO_EYE
    assert logic.choose_delay(*table([[20, 60, 8]]))[:2] == (40, 0)
    assert logic.choose_delay(*table([[20, 60, 1]]))[:2] == (40, 7)


def test_no_passing_code_is_no_eye():
    assert logic.choose_delay(*table([])) == (None, None, logic.STATUS_NO_EYE)


@pytest.mark.parametrize("eyes", [[[10, 20, 4], [15, 30, 4]], [[-1, 20, 4]], [[10, 128, 4]], [[10, 20, 10]]])
def test_bad_eyes_fail(eyes):
    with pytest.raises(logic.CaseError):
        logic.code_table(eyes)


# replicas and held codes

def test_nominal_replicas_hold_the_code_below_the_crossing():
    settings = dict(logic.CALIBRATION_DEFAULTS, crossing_pd=12.4, crossing_pu=20.7)
    expected = logic.expected_calibration(settings)
    assert (expected["pd"], expected["pu"], expected["cal_fail"]) == (12, 20, 0)
    # the node sits at VREF at the crossing, above it below the crossing for the pull-down
    assert expected["vpd"][12] > 0.9 > expected["vpd"][13]
    assert expected["vpu"][20] < 0.9 < expected["vpu"][21]


@pytest.mark.parametrize("external, code", [("open", 0), ("short", 31)])
def test_open_and_shorted_resistor_hold_an_end_code_with_cal_fail(external, code):
    expected = logic.expected_calibration(dict(logic.CALIBRATION_DEFAULTS, external=external))
    assert (expected["pd"], expected["pu"], expected["cal_fail"]) == (code, code, 1)


def test_unknown_external_resistor_fails():
    with pytest.raises(logic.CaseError):
        logic.replica_sweep(12.0, 12.0, external="floating")


# held codes with a comparator that has hysteresis

@pytest.mark.parametrize("margin_mv, centre, two_code", [
    # code 2 just below the threshold: a three-code dither 1, 2, 3 against a two-code 1, 2
    ([45, 25, -4, -24, -44], 2, 1),
    # code 2 just above it: the same three-code dither against a two-code 2, 3
    ([44, 24, 4, -25, -45], 2, 2),
])
def test_hysteresis_holds_the_centre_of_a_three_code_dither(margin_mv, centre, two_code):
    margin = np.array(margin_mv) * 1e-3
    assert logic.dither_centre(margin, 10e-3) == centre
    assert logic.dither_centre(margin, 1e-6) == two_code


def test_hysteresis_within_a_code_step_leaves_a_two_code_dither():
    assert logic.dither_centre(np.array([45, 25, 12, -15, -35]) * 1e-3, 10e-3) == 2


@pytest.mark.parametrize("margin_mv", [[30, 5, -5, -30], [40, 30, 20, 15], [-15, -20, -30, -40]])
def test_hysteresis_without_a_two_or_three_code_dither_fails(margin_mv):
    with pytest.raises(logic.CaseError):
        logic.dither_centre(np.array(margin_mv) * 1e-3, 10e-3)


def test_three_code_case_expects_the_centre_one_code_above_the_two_code_dither(tmp_path):
    case = logic.read_case(ROOT / "tests" / "cases" / "logic" / "three_code_dither.toml")
    plusargs = logic.build(case, tmp_path, "three_code_dither")
    assert "+expect_pd=12" in plusargs and "+expect_pu=13" in plusargs and "+hysteresis=0.01" in plusargs
    plain = logic.expected_calibration({**logic.CALIBRATION_DEFAULTS, **case["calibration"], "hysteresis_mv": 0.0})
    assert (plain["pd"], plain["pu"]) == (11, 12)


@pytest.mark.parametrize("name, first_hold", [("slow_reference", 1), ("vref_without_startup", 0),
                                              ("random_comparator", 0), ("calibration_tt", 1)])
def test_first_hold_is_checked_only_on_a_settled_deterministic_loop(tmp_path, name, first_hold):
    plusargs = logic.build(logic.read_case(ROOT / "tests" / "cases" / "logic" / f"{name}.toml"), tmp_path, name)
    assert f"+check_first_hold={first_hold}" in plusargs


def test_noisy_case_passes_its_crossings(tmp_path):
    plusargs = dict(arg[1:].split("=") for arg in logic.build(
        logic.read_case(ROOT / "tests" / "cases" / "logic" / "random_comparator.toml"), tmp_path, "noisy"))
    assert float(plusargs["crossing_tolerance"]) == 1.0
    assert 12.45 < float(plusargs["crossing_pd"]) < 12.55 and 12.45 < float(plusargs["crossing_pu"]) < 12.55


# cases

@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_every_case_builds(case, tmp_path):
    plusargs = logic.build(logic.read_case(case), tmp_path, case.stem)
    names = [arg.split("=")[0] for arg in plusargs]
    assert "+case" in names and "+scenario" in names and len(names) == len(set(names))
    assert (tmp_path / "pic_table.txt").exists() and (tmp_path / "train_table.txt").exists()


def test_case_command_prints_the_expected_codes(tmp_path):
    case = tmp_path / "shifted.toml"
    case.write_text('scenario = "calibration"\n[calibration]\ncrossing_pd = 20.4\ncrossing_pu = 5.6\n')
    run = subprocess.run([sys.executable, "-m", "model.logic", "case", str(case), "--out", str(tmp_path / "out")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "+expect_pd=20" in run.stdout.split() and "+expect_pu=5" in run.stdout.split()
    rows = [line.split() for line in (tmp_path / "out" / "pic_table.txt").read_text().splitlines()
            if not line.startswith("#")]
    assert len(rows) == 32 and all(len(row) == 3 for row in rows)


@pytest.mark.parametrize("text", [
    'scenario = "nothing"\n',
    'scenario = "calibration"\n[calibration]\nwidth = 3\n',
    'scenario = "phases"\n[testbench]\nphase_ns = "soon"\n',
    'scenario = "phases"\n[testbench]\nspeed = 1\n',
    'scenario = "calibration"\nextra = 1\n',
    'scenario = "calibration"\n[calibration]\ncrossing_pd = "x"\n',
    'scenario = "calibration"\n[calibration]\nvref_tau_ns = 0\n',
    'scenario = "calibration\n',
    'scenario = "calibration"\n[calibration]\nhysteresis_mv = -1.0\n',
    'scenario = "calibration"\n[calibration]\ncrossing_tolerance = -1.0\n',
    'scenario = "calibration"\n[calibration]\ncrossing_tolerance = 1.0\nexternal = "open"\n',
    'scenario = "calibration"\n[calibration]\ncrossing_pd = 11.8\ncrossing_pu = 11.8\nhysteresis_mv = 30.0\n',
    'scenario = "calibration"\n[expect]\nfirst_hold_settled = 1\n',
])
def test_garbled_cases_fail(tmp_path, text):
    case = tmp_path / "bad.toml"
    case.write_text(text)
    run = subprocess.run([sys.executable, "-m", "model.logic", "case", str(case), "--out", str(tmp_path / "out")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and run.stdout == ""


def test_missing_case_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "model.logic", "case", str(tmp_path / "none.toml"), "--out",
                          str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0


# code tables, as the link model writes them

def test_code_table_round_trip_and_choose_command(tmp_path):
    passes, lags = table([[30, 90, 4]])
    path = tmp_path / "codes.txt"
    logic.write_code_table(path, passes, lags, "test")
    read_passes, read_lags = logic.read_code_table(path)
    assert list(read_passes) == list(passes) and list(read_lags) == list(lags)
    run = subprocess.run([sys.executable, "-m", "model.logic", "choose", str(path)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split("\n")[:3] == ["trained_code = 60", "trained_slip = 4", "train_status = 0"]


@pytest.mark.parametrize("edit", ["drop", "repeat", "pass", "lag", "word"])
def test_garbled_code_tables_fail(tmp_path, edit):
    passes, lags = table([[30, 90, 4]])
    path = tmp_path / "codes.txt"
    logic.write_code_table(path, passes, lags, "test")
    lines = path.read_text().splitlines()
    if edit == "drop":
        lines.pop()
    elif edit == "repeat":
        lines[5] = lines[4]
    elif edit == "pass":
        lines[5] = "4 2 4"
    elif edit == "lag":
        lines[5] = "4 1 12"
    else:
        lines[5] = "4 1 four"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(logic.CaseError):
        logic.read_code_table(path)


# testbenches in Icarus

def icarus(tmp_path, top, files, rtl=ROOT / "rtl"):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    image = tmp_path / f"{top}.vvp"
    sources = sorted(str(path) for path in Path(rtl).glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *sources,
                            *(str(ROOT / file) for file in files)], capture_output=True, text=True)
    assert build.returncode == 0 and build.stderr == "", build.stderr
    return image


def run_image(image, *plusargs):
    return subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_prbs7_generator_matches_the_model_and_checker_counts_errors(tmp_path):
    run = run_image(icarus(tmp_path, "prbs7_tb", ["verif/prbs7_tb.sv"]))
    assert run.returncode == 0, run.stdout
    result = figures(run.stdout)
    assert result["prbs7_bits"] == "".join(str(bit) for bit in prbs7(128))
    assert result["clean_errors"] == "0" and result["clean_words"] == "8"
    assert result["late_errors"] == "0"
    assert result["damaged_errors"] == "3"
    assert int(result["wrong_offset_errors"]) > 30


def test_training_testbench_centres_a_known_eye(tmp_path):
    image = icarus(tmp_path, "dqs_train_model_tb", ["verif/dqs_train_model_tb.sv"])
    passes, lags = table([[30, 90, 4]])
    path = tmp_path / "codes.txt"
    logic.write_code_table(path, passes, lags, "one eye")
    run = run_image(image, f"+table={path}")
    assert run.returncode == 0, run.stdout
    result = figures(run.stdout)
    assert (result["trained_code"], result["trained_slip"], result["train_status"]) == ("60", "4", "0")
    assert 0 < int(result["train_cycles"]) < 4096


@pytest.mark.parametrize("text", [None, "# empty\n", "0 1 4\n", "x\n"])
def test_training_testbench_fails_on_a_missing_or_garbled_table(tmp_path, text):
    image = icarus(tmp_path, "dqs_train_model_tb", ["verif/dqs_train_model_tb.sv"])
    plusargs = []
    if text is not None:
        path = tmp_path / "codes.txt"
        path.write_text(text)
        plusargs = [f"+table={path}"]
    run = run_image(image, *plusargs)
    assert run.returncode != 0 and "trained_code" not in run.stdout


@pytest.mark.parametrize("plusargs", [
    ["+strobe_delay_ns=3", "+slip=4"],
    ["+bias_wake_ns=30", "+strobe_delay_ns=3"],
    ["+bias_wake_ns=thirty", "+strobe_delay_ns=3", "+slip=4"],
    ["+bias_wake_ns=30", "+strobe_delay_ns=3", "+slip=4.5"],
    ["+bias_wake_ns=30", "+strobe_delay_ns=3", "+slip=9"],
])
def test_idle_exit_testbench_fails_on_missing_or_garbled_plusargs(tmp_path, plusargs):
    run = run_image(icarus(tmp_path, "idle_exit_tb", ["verif/idle_exit_tb.sv"]), *plusargs)
    assert run.returncode != 0 and "idle_exit_cycles" not in run.stdout


# code line sweep

def code_line(tmp_path, rtl, pairs):
    run = run_image(icarus(tmp_path, "code_line_tb", ["verif/code_line_tb.sv"], rtl), f"+pairs={pairs}")
    assert run.returncode == 0, run.stdout
    return {key: int(value) for key, value in figures(run.stdout).items()}


def rtl_copy(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path / "rtl"


def test_code_line_sweep_finds_no_wrong_load_on_the_design(tmp_path):
    # 8 pairs, each with every bit of a 23-bit frame flipped, dropped and repeated
    assert code_line(tmp_path, ROOT / "rtl", 8) == {"code_line_pairs": 8, "code_line_cases": 8 * 3 * 23,
                                                    "code_wrong_loads": 0, "code_pairs_not_restored": 0}


def shorter_idle_run(rtl):
    """The framing before the longer gap in a copy of the RTL: a start after two ones, a gap of four."""
    for name, old, new in (("code_rx.sv", "IDLE_MIN = 11", "IDLE_MIN = 2"), ("code_link.sv", "GAP = 10", "GAP = 4")):
        text = (rtl / name).read_text()
        assert old in text
        (rtl / name).write_text(text.replace(old, new))
    return rtl


def test_code_line_sweep_catches_the_short_idle_run(tmp_path):
    rtl = shorter_idle_run(rtl_copy(tmp_path))
    result = code_line(tmp_path, rtl, 32)
    assert result["code_line_cases"] == 32 * 3 * 17
    assert result["code_wrong_loads"] > 0 and result["code_pairs_not_restored"] > 0


def test_code_line_sweep_catches_a_one_frame_receiver(tmp_path):
    rtl = rtl_copy(tmp_path)
    patch = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "logic_code_rx_one_frame.patch")],
                           cwd=tmp_path, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    assert code_line(tmp_path, rtl, 8)["code_wrong_loads"] > 0


def code_latency(tmp_path, rtl):
    run = run_image(icarus(tmp_path, "code_latency_tb", ["verif/code_latency_tb.sv"], rtl))
    assert run.returncode == 0, run.stdout
    return int(figures(run.stdout)["code_latency_cycles"])


def test_code_wait_covers_the_slowest_code_transfer(tmp_path):
    # three frames of 23 bits to the next take, a frame and 12 bits to the second stop bit, and 4 through
    # the returning line's flop, the receiver's input flop, its frame check and the load
    latency = code_latency(tmp_path, ROOT / "rtl")
    assert latency == 69 + 35 + 4
    code_wait = int(re.search(r"parameter int CODE_WAIT = (\d+)", (ROOT / "rtl" / "sequencer.sv").read_text())[1])
    assert code_wait + 2 >= latency


def test_code_latency_follows_the_frame_length(tmp_path):
    rtl = shorter_idle_run(rtl_copy(tmp_path))
    assert code_latency(tmp_path, rtl) == 51 + 29 + 4


# replica lines

def replica_lines(tmp_path, rtl):
    run = run_image(icarus(tmp_path, "replica_lines_tb", ["verif/replica_lines_tb.sv"], rtl))
    assert run.returncode == 0, run.stdout
    return run.stdout


def test_replica_lines_are_the_thermometer_of_every_count(tmp_path):
    text = replica_lines(tmp_path, ROOT / "rtl")
    result = figures(text)
    assert (result["replica_codes_checked"], result["replica_code_errors"]) == ("64", "0")
    # code 13 is three weight-4 lines and one weight-1 line on, in the PIC's order m0..m6 l0..l2
    assert "replica_lines pu 13 1110000100" in text.splitlines()
    assert "replica_lines pd 31 1111111111" in text.splitlines()
    assert "replica_lines pd 0 0000000000" in text.splitlines()


def test_replica_lines_catch_a_binary_count_on_the_lines(tmp_path):
    # the five count bits on m0..m4 and every other line low
    rtl = rtl_copy(tmp_path)
    text = (rtl / "thermometer.sv").read_text()
    old = "assign major = ~(7'h7f << code[4:2]);"
    assert old in text
    text = text.replace(old, "assign major = {2'b00, code};").replace(
        "assign minor = ~(3'b111 << code[1:0]);", "assign minor = 3'b000;")
    (rtl / "thermometer.sv").write_text(text)
    result = figures(replica_lines(tmp_path, rtl))
    assert result["replica_codes_checked"] == "64"
    # only code 0 gives the same lines either way
    assert result["replica_code_errors"] == str(2 * 31)


def test_replica_lines_catch_swapped_legs(tmp_path):
    rtl = rtl_copy(tmp_path)
    text = (rtl / "epidot_logic.sv").read_text()
    old = ".code(replica_pu_count)"
    assert old in text and ".code(replica_pd_count)" in text
    text = text.replace(old, ".code(swap)").replace(".code(replica_pd_count)", ".code(replica_pu_count)")
    (rtl / "epidot_logic.sv").write_text(text.replace(".code(swap)", ".code(replica_pd_count)"))
    result = figures(replica_lines(tmp_path, rtl))
    # the counts move in opposite directions, so they agree only where they cross
    assert int(result["replica_code_errors"]) > 50


def logic_tcl(call):
    """What a call of the logic bench's procedures returns, or its error as 'error: ...'."""
    script = (f'source {ROOT / "benches" / "lib" / "logic.tcl"}\n'
              f'if {{[catch {{{call}}} result]}} {{ puts "error: $result" }} else {{ puts $result }}\n')
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout.strip()


def code_line_result(text, pairs):
    return logic_tcl(f"logic::code_line_result {{{text}}} {pairs}")


CODE_LINE_TEXT = "code_line_pairs = 4\ncode_line_cases = 276\ncode_wrong_loads = 3\ncode_pairs_not_restored = 1\n"


def test_bench_reads_the_code_line_figures():
    assert code_line_result("note\n" + CODE_LINE_TEXT, 4) == \
        "code_line_cases 276 code_wrong_loads 3 code_pairs_not_restored 1"


@pytest.mark.parametrize("text, pairs", [
    (CODE_LINE_TEXT.replace("code_wrong_loads = 3\n", ""), 4),
    (CODE_LINE_TEXT + "code_wrong_loads = 0\n", 4),
    (CODE_LINE_TEXT.replace("= 1\n", "= one\n"), 4),
    (CODE_LINE_TEXT.replace("= 3\n", "= 2.5\n"), 4),
    (CODE_LINE_TEXT.replace("= 3\n", "= -3\n"), 4),
    (CODE_LINE_TEXT, 1024),
    (CODE_LINE_TEXT.replace("= 276", "= 11"), 4),
    ("", 4),
])
def test_bench_refuses_missing_or_garbled_code_line_figures(text, pairs):
    assert code_line_result(text, pairs).startswith("error:")


def replica_result(text):
    return logic_tcl(f"logic::replica_result {{{text}}}")


REPLICA_TEXT = ("replica_lines pu 16 1111000000\nreplica_lines pd 16 1111000000\nreplica_lines pd 17 1111000100\n"
                "replica_line_checks = 40\nreplica_codes_checked = 3\nreplica_code_errors = 62\n")


def test_bench_reads_the_replica_figures_and_lines():
    assert replica_result(REPLICA_TEXT) == ("replica_line_checks 40 replica_codes_checked 3 replica_code_errors 62 "
                                            "table {pu {16 {1 1 1 1 0 0 0 0 0 0}} pd {16 {1 1 1 1 0 0 0 0 0 0} "
                                            "17 {1 1 1 1 0 0 0 1 0 0}}}")


@pytest.mark.parametrize("text", [
    REPLICA_TEXT.replace("replica_code_errors = 62\n", ""),
    REPLICA_TEXT + "replica_code_errors = 0\n",
    REPLICA_TEXT.replace("= 62", "= sixty"),
    REPLICA_TEXT.replace("= 62", "= 65"),
    REPLICA_TEXT.replace("= 3\n", "= 2\n"),
    REPLICA_TEXT.replace("pd 17 1111000100", "pd 17 111100010"),
    REPLICA_TEXT.replace("pd 17", "pd 32"),
    REPLICA_TEXT.replace("pd 17", "pu 16"),
    REPLICA_TEXT.replace("pd 17", "pn 17"),
    "",
])
def test_bench_refuses_missing_or_garbled_replica_figures(text):
    assert replica_result(text).startswith("error:")


# bench verdicts

def verdict(name, text):
    return logic_tcl(f"logic::verdict {{{name}}} {{{text}}}")


def test_bench_reads_one_verdict_per_case():
    assert verdict("idle_ff", "  idle_ff: note\nPASS idle_ff (36 checks)\n") == "PASS"
    assert verdict("idle_ff", "FAIL idle_ff (2 of 36 checks)\n") == "FAIL"


@pytest.mark.parametrize("text", ["", "PASS idle_fff (3 checks)\n", "PASS idle_ff\nFAIL idle_ff\n",
                                  "pass idle_ff\n", "PASS reset (3 checks)\n"])
def test_bench_refuses_a_missing_or_doubled_verdict(text):
    assert verdict("idle_ff", text).startswith("error:")

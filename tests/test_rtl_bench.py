# ============================================================================
# test_rtl_bench.py  --  parsing of the trim logic bench
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import rtl_bench  # noqa: E402
from rtl_bench import BenchError, parse_result, read_cases, total  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

RUN = """model: 45.072 kHz at code 0, 23.307 kHz at code 127, nearest code 56 at 31.932 kHz
FAIL tt at 12.000 us: restart: code 3, done 0 after the restart, expected 64, 0
returned code 55, nearest by the model 56
failures = 3
unknown_outputs = 2
rtl/trim_sar_tb.sv:337: $finish called at 4004537500 (1ps)
"""


# ----------------------------------------------------------------------------
# Result lines
# ----------------------------------------------------------------------------

def test_known_result():
    assert parse_result(RUN) == (3, 2)
    assert rtl_bench.returned_code(RUN) == 55


def test_sum_over_cases_in_both_orders():
    assert total([(0, 2), (5, 0), (1, 1)]) == (6, 3)
    assert total([(1, 1), (5, 0), (0, 2)]) == (6, 3)
    assert total([(0, 0)]) == (0, 0)


@pytest.mark.parametrize("line", ["failures = 3\n", "unknown_outputs = 2\n"])
def test_missing_line_fails(line):
    with pytest.raises(BenchError):
        parse_result(RUN.replace(line, ""))


@pytest.mark.parametrize("garbled", ["failures = x", "failures = 3 of 4", "failures=3",
                                     "failures = -1", "failures = 3.0"])
def test_garbled_line_fails(garbled):
    with pytest.raises(BenchError):
        parse_result(RUN.replace("failures = 3", garbled))


def test_repeated_line_fails():
    with pytest.raises(BenchError):
        parse_result(RUN + "failures = 0\n")


@pytest.mark.parametrize("message", [
    "VVP ERROR: %cmp/u operand width mismatch: lval=0'b, rval=64'b0",
    "%load/v error: Net arg not a signal? 24vvp_fun_signal_string_sa",
    "rtl/trim_sar_tb.sv:3: internal error: Empty NexusSet from wait expression."])
def test_simulator_error_fails(message):
    with pytest.raises(BenchError):
        parse_result(message + "\n" + RUN)


def test_empty_output_fails():
    with pytest.raises(BenchError):
        parse_result("")


# ----------------------------------------------------------------------------
# Case list
# ----------------------------------------------------------------------------

def test_case_list_known():
    cases = read_cases("# comment\n\ntt  a/tt.txt  trim\nhalf a/half.txt too_fast  # far out\n")
    assert [(c.name, c.parameters, c.outcome) for c in cases] == [
        ("tt", "a/tt.txt", "trim"), ("half", "a/half.txt", "too_fast")]


@pytest.mark.parametrize("text", ["", "# only a comment\n", "tt a/tt.txt\n", "tt a/tt.txt trim extra\n",
                                  "tt a/tt.txt fast\n", "tt a/tt.txt trim\ntt a/ss.txt trim\n"])
def test_bad_case_list_fails(text):
    with pytest.raises(BenchError):
        read_cases(text)


def test_targets_of_the_bench():
    assert {name: rtl_bench.target_word(hertz) for name, hertz in rtl_bench.TARGETS.items()} == {
        "32k000": 16000, "32k768": 15625}


def test_project_case_list():
    cases = read_cases(rtl_bench.CASE_LIST.read_text())
    assert {case.outcome for case in cases} == set(rtl_bench.OUTCOMES)
    for case in cases:
        assert (ROOT / case.parameters).is_file(), case.parameters


# ----------------------------------------------------------------------------
# A run that crashes
# ----------------------------------------------------------------------------

def test_unknown_target_fails(tmp_path):
    image = rtl_bench.compile_bench(tmp_path)
    case = rtl_bench.Case("tt", "tests/cases/model/tt.txt", "trim")
    with pytest.raises(BenchError, match="no target"):
        rtl_bench.run_case(image, case, tmp_path, "32k500")


def test_model_fatal_is_an_error(tmp_path):
    broken = tmp_path / "broken.txt"
    broken.write_text("vdd_v 1.2\nratio 0.632\n")
    image = rtl_bench.compile_bench(tmp_path)
    case = rtl_bench.Case("broken", str(broken), "trim")
    with pytest.raises(BenchError):
        rtl_bench.run_case(image, case, tmp_path)

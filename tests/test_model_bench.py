# ============================================================================
# test_model_bench.py  --  search on the model at both targets
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from model_bench import BenchError, returned_code, run_model  # noqa: E402

TT = ROOT / "tests" / "cases" / "model" / "tt.txt"


# ----------------------------------------------------------------------------
# Returned code
# ----------------------------------------------------------------------------

def test_returned_code():
    assert returned_code({"model_returned_code": 57.0}) == 57


@pytest.mark.parametrize("value", [57.5, -1.0, 128.0])
def test_returned_code_fails_on_a_fraction_or_out_of_range(value):
    with pytest.raises(BenchError):
        returned_code({"model_returned_code": value})


# ----------------------------------------------------------------------------
# Icarus runs on the parameters of tt
# ----------------------------------------------------------------------------

# The nearest codes of tests/cases/model/tt.txt by the model's formula are 57
# at 32.000 kHz and 53 at 32.768 kHz.
@pytest.mark.parametrize("target, code", [("32k000", 57), ("32k768", 53)])
def test_search_at_each_target(tmp_path, target, code):
    values = run_model(tmp_path, TT, 58, target)
    assert returned_code(values) == code
    assert 450 < values["model_done_us"] < 600


def test_unknown_target_fails(tmp_path):
    with pytest.raises(KeyError):
        run_model(tmp_path, TT, 58, "32k500")


def test_missing_target_is_fatal(tmp_path):
    binary = tmp_path / "model_tb.vvp"
    sources = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "simrot_model.sv", ROOT / "rtl" / "trim_sar.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(s) for s in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={TT}", "+nominal_code=58"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr

# ============================================================================
# test_model.py  --  period of the real-number model on a known parameter set
# ============================================================================

import math
import subprocess
from pathlib import Path

import pytest

from simrot.model_fit import read_prints

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
SYNTHETIC = CASES / "synthetic.txt"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "period_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(CASES / "period_tb.sv"),
                    str(ROOT / "model" / "simrot_model.sv")], check=True)
    return binary


def run(binary, parameters, code):
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}", f"+code={code}"],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def halves(code):
    """P1 and P2 half-periods of synthetic.txt by hand: tau = (1 MOhm + 10 kOhm * code) 10 pF,
    trips at 0.6 + 0.01 V and 0.6 - 0.01 V from V0 = 0, delays 100 and 200 ns."""
    tau = (1e6 + 1e4 * code) * 10e-12
    return tau * math.log(1.2 / (1.2 - 0.61)) + 100e-9, tau * math.log(1.2 / (1.2 - 0.59)) + 200e-9


@pytest.mark.parametrize("code", [0, 58, 127])
def test_period_follows_the_formula(bench, code):
    status, log = run(bench, SYNTHETIC, code)
    assert status == 0, log
    values = read_prints(log, ["first_rise_s", "high_s", "period_s", "function_period_s"])
    p1, p2 = halves(code)
    assert values["period_s"] == pytest.approx(p1 + p2, abs=5e-12)
    assert values["function_period_s"] == pytest.approx(p1 + p2, rel=1e-9)
    assert values["high_s"] == pytest.approx(p2, abs=5e-12)
    assert values["first_rise_s"] == pytest.approx(5e-6 + p1, abs=5e-12)


def test_code_0_is_tau_10_us(bench):
    status, log = run(bench, SYNTHETIC, 0)
    assert status == 0, log
    assert read_prints(log, ["period_s"])["period_s"] == pytest.approx(14.16572e-6, rel=1e-5)


def test_missing_file_fails(bench, tmp_path):
    status, log = run(bench, tmp_path / "none.txt", 0)
    assert status != 0
    assert "FATAL" in log


@pytest.mark.parametrize("change", ["garbled", "missing_key", "missing_code", "out_of_range"])
def test_bad_parameter_file_fails(bench, tmp_path, change):
    lines = SYNTHETIC.read_text().splitlines()
    if change == "garbled":
        lines = [line.replace("0.5", "half") if line.startswith("ratio") else line for line in lines]
    elif change == "missing_key":
        lines = [line for line in lines if not line.startswith("cq_f")]
    elif change == "missing_code":
        lines = [line for line in lines if line.split()[:2] != ["rref_ohm", "77"]]
    else:
        lines = [line.replace("0.5", "1.5") if line.startswith("ratio") else line for line in lines]
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(lines) + "\n")
    status, log = run(bench, path, 0)
    assert status != 0
    assert "FATAL" in log

#!/usr/bin/env python3
# ============================================================================
# rtl_bench.py  --  trim logic bench around the model, Icarus
# ============================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from simrot.measure import MeasureError  # noqa: E402
from simrot.model_fit import TARGETS, simulator_error, target_word  # noqa: E402

CASE_LIST = ROOT / "tests/cases/rtl/cases.txt"
SOURCES = ["rtl/trim_sar_tb.sv", "rtl/trim_sar.sv", "model/simrot_model.sv"]
OUTCOMES = ("trim", "too_fast", "too_slow")

# The bench ends itself after about 20 ms of simulated time; a run takes
# under a second, so this only catches a simulator that hangs.
RUN_SECONDS = 120

RESULT = re.compile(r"^(failures|unknown_outputs) = (\d+)$")
RETURNED = re.compile(r"^returned code (-?\d+),")


class BenchError(Exception):
    pass


@dataclass
class Case:
    name: str
    parameters: str
    outcome: str


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def read_cases(text):
    """Cases of the list: name, parameter file and expected outcome a line."""
    cases = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 3:
            raise BenchError(f"case list line {number}: expected name, parameters, outcome")
        name, parameters, outcome = fields
        if outcome not in OUTCOMES:
            raise BenchError(f"case list line {number}: unknown outcome {outcome}")
        if any(case.name == name for case in cases):
            raise BenchError(f"case list line {number}: {name} listed twice")
        cases.append(Case(name, parameters, outcome))
    if not cases:
        raise BenchError("the case list holds no case")
    return cases


def parse_result(text):
    """failures and unknown_outputs of one run, each printed exactly once."""
    trouble = simulator_error(text)
    if trouble:
        raise BenchError(f"simulator error: {trouble}")
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(("failures", "unknown_outputs")):
            continue
        match = RESULT.match(line)
        if not match:
            raise BenchError(f"garbled result line: {line!r}")
        if match[1] in found:
            raise BenchError(f"{match[1]} printed twice")
        found[match[1]] = int(match[2])
    for name in ("failures", "unknown_outputs"):
        if name not in found:
            raise BenchError(f"no {name} line")
    return found["failures"], found["unknown_outputs"]


def returned_code(text):
    for line in text.splitlines():
        match = RETURNED.match(line.strip())
        if match:
            return int(match[1])
    return None


def total(results):
    """Failures and unknown outputs summed over the cases."""
    return (sum(failures for failures, _ in results),
            sum(unknown for _, unknown in results))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def compile_bench(folder):
    image = folder / "trim_sar_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / name) for name in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def run_case(image, case, folder, target="32k000"):
    """One case at one of the TARGETS: (failures, unknown outputs) and the returned code."""
    parameters = ROOT / case.parameters
    if not parameters.is_file():
        raise BenchError(f"{case.name}: no parameter file {case.parameters}")
    try:
        word = target_word(TARGETS[target])
    except (KeyError, MeasureError):
        raise BenchError(f"{case.name}: no target {target}") from None
    name = f"{case.name} at {target}"
    command = ["vvp", "-n", str(image), f"+model_params={parameters}",
               f"+case={name}", f"+expect={case.outcome}", f"+target={word}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: no end within {RUN_SECONDS} s")
    log = done.stdout + done.stderr
    (folder / f"{case.name}_{target}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {done.returncode}:\n{log}")
    try:
        return parse_result(log), returned_code(done.stdout)
    except BenchError as problem:
        raise BenchError(f"{name}: {problem}:\n{log}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/rtl_bench")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cases = read_cases(CASE_LIST.read_text())
        image = compile_bench(folder)
        results = []
        for case in cases:
            for target in TARGETS:
                (failures, unknown), code = run_case(image, case, folder, target)
                results.append((failures, unknown))
                shown = "none" if code is None or code < 0 else str(code)
                print(f"case {case.name:26s} {target}  {case.outcome:9s} code {shown:>4s}   "
                      f"{failures} failed, {unknown} unknown")
    except (BenchError, OSError) as problem:
        print(f"rtl_bench: {problem}", file=sys.stderr)
        return 1

    failures, unknown = total(results)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# model_bench.py  --  model parameters, trim search and macro agreement
# ============================================================================
"""Runs at one corner under signoff: block decks give the model's parameters, the model runs the
trim search in Icarus, and the transistor macro runs at the nominal code."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from simrot import model_fit  # noqa: E402
from simrot.measure import MeasureError, clock_edges, read_wrdata, settled_clock  # noqa: E402

DECK_TIMEOUT_S = 1200
LOG_ERRORS = re.compile(r"error|abort|too small|singular|not found|no such|fatal", re.IGNORECASE)


class BenchError(RuntimeError):
    """A simulation or a tool that failed."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_deck(name, deck, folder, header, netlist):
    """Runs a plain deck under the corner's header and netlist in the run folder, and returns its log."""
    lines = (ROOT / deck).read_text().splitlines()
    text = "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + lines[1:]) + "\n"
    (folder / f"{name}_run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}_run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=DECK_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: ngspice still running after {DECK_TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if LOG_ERRORS.search(line)]
    if result.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit status {result.returncode}"
        raise BenchError(f"{deck}: {reason} (see {folder / (name + '.log')})")
    return log


def run_model(folder, parameters, nominal, target):
    """Compiles the Icarus top with the model and the search, runs it at one of the TARGETS and returns
    its printed values."""
    binary = folder / "model_tb.vvp"
    sources = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "simrot_model.sv", ROOT / "rtl" / "trim_sar.sv"]
    word = model_fit.target_word(model_fit.TARGETS[target])
    log_file = folder / f"model_tb_{target}.log"
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(s) for s in sources],
                                 capture_output=True, text=True)
    simulate = None
    if compile_run.returncode == 0:
        simulate = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}",
                                   f"+nominal_code={nominal}", f"+target={word}"],
                                  cwd=folder, capture_output=True, text=True, timeout=DECK_TIMEOUT_S)
    log = compile_run.stdout + compile_run.stderr + (simulate.stdout + simulate.stderr if simulate else "")
    log_file.write_text(log)
    if (compile_run.returncode != 0 or simulate.returncode != 0 or "FATAL" in log.upper()
            or model_fit.simulator_error(log)):
        raise BenchError(f"model_tb: Icarus failed (see {log_file})")
    names = ("model_returned_code", "model_done_us", "model_f0_hz", "model_f127_hz",
             "model_f_returned_hz", "model_f_nominal_hz", "model_period_nominal_s")
    return model_fit.read_prints(log, names)


def returned_code(model):
    """The code of one search, checked to be a whole code."""
    returned = int(model["model_returned_code"])
    if returned != model["model_returned_code"] or not 0 <= returned < model_fit.CODES:
        raise BenchError(f"model_tb returned code {model['model_returned_code']}")
    return returned


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    condition = f"process {os.environ['SIGNOFF_PROCESS']}, {vdd:g} V, {os.environ['SIGNOFF_TEMP']} C"
    nominal = model_fit.nominal_code(ROOT / "benches" / "nominal_code.sp")

    # RREF at every code
    rref_log = run_deck("rref", "benches/model/rref.sp", folder, header, netlist)
    rref = model_fit.rref_by_code(model_fit.read_table(folder / "rref.txt"))
    ratio_dc = model_fit.read_prints(rref_log, ["ratio_dc"])["ratio_dc"]

    # ramp, flips and phase generator at the nominal code
    run_deck("ramp", "benches/model/ramp.sp", folder, header, netlist)
    ramp = model_fit.ramp_parameters(read_wrdata(folder / "ramp.txt"), vdd)
    c, cq = model_fit.capacitances(ramp["tau_s"], rref[nominal], ramp["v0_v"], ramp["v_flip_v"])

    # comparator delays and offset
    comparator_log = run_deck("comparator", "benches/comparator.sp", folder, header, netlist)
    comparator = model_fit.comparator_parameters(
        model_fit.read_prints(comparator_log, ["delay_rise_ns", "delay_fall_ns", "offset_mv", "slope_mv_us"]),
        ramp["logic_rise_s"], ramp["logic_fall_s"])

    # parameter file
    parameters = {"vdd_v": vdd, "ratio": ramp["ratio"], "c_f": c, "cq_f": cq, "v0_v": ramp["v0_v"],
                  "t_ready_s": ramp["t_ready_s"], **comparator}
    comments = [
        f"Generated by python3 scripts/model_bench.py (signoff bench model) at corner {corner}, {condition}.",
        f"Run folder {shown(folder)}. Do not edit.",
        "rref_ohm: benches/model/rref.sp, (VDD - VC) / I with VC held at VREF / 2.",
        f"ratio, c_f, cq_f, v0_v, t_ready_s: benches/model/ramp.sp at code {nominal}.",
        "td_rise_s, td_fall_s, vos_v: benches/comparator.sp, plus the delay from CMP to the flip in ramp.sp.",
    ]
    parameter_file = folder / "model_params.txt"
    parameter_file.write_text(model_fit.format_parameters(parameters, rref, comments))

    # trim search on the model at each target
    model = run_model(folder, parameter_file, nominal, "32k000")
    model_32k768 = run_model(folder, parameter_file, nominal, "32k768")
    returned = returned_code(model)
    returned_32k768 = returned_code(model_32k768)
    checks = ((model, 0, "model_f0_hz"), (model, 127, "model_f127_hz"), (model, returned, "model_f_returned_hz"),
              (model, nominal, "model_f_nominal_hz"), (model_32k768, returned_32k768, "model_f_returned_hz"))
    for values, code, key in checks:
        expected = 1 / model_fit.period(parameters, rref, code)
        if abs(values[key] / expected - 1) > 1e-6:
            raise BenchError(f"{key} = {values[key]} from Icarus at code {code}, the formula gives {expected}")

    # transistor macro at the nominal code
    run_deck("osc", "benches/osc.sp", folder, header, netlist)
    wave = read_wrdata(folder / "osc.txt")
    frequency, _ = settled_clock(clock_edges(wave["time"], wave["v(clk)"], vdd), periods=1)
    transistor_period = 1 / frequency

    # Figures. Every value named model_ comes from the Icarus model; transistor_period_nominal_us
    # is the macro's, and the param_ lines are the block figures that the model reads.
    target_32k768 = model_fit.TARGETS["32k768"]
    figures = {
        "range_margin_pct": model_fit.range_margin_pct(model["model_f0_hz"], model["model_f127_hz"]),
        "trim_error_pct": model_fit.trim_error_pct(model["model_f_returned_hz"]),
        "range_margin_32k768_pct": model_fit.range_margin_pct(model["model_f0_hz"], model["model_f127_hz"],
                                                              target_32k768),
        "trim_error_32k768_pct": model_fit.trim_error_pct(model_32k768["model_f_returned_hz"], target_32k768),
        "agree_pct": model_fit.agree_pct(model["model_period_nominal_s"], transistor_period),
        "model_returned_code": returned,
        "model_done_us": model["model_done_us"],
        "model_returned_code_32k768": returned_32k768,
        "model_done_32k768_us": model_32k768["model_done_us"],
        "model_f0_khz": model["model_f0_hz"] / 1e3,
        "model_f127_khz": model["model_f127_hz"] / 1e3,
        "model_f_returned_khz": model["model_f_returned_hz"] / 1e3,
        "model_f_returned_32k768_khz": model_32k768["model_f_returned_hz"] / 1e3,
        "model_period_nominal_us": model["model_period_nominal_s"] * 1e6,
        "transistor_period_nominal_us": transistor_period * 1e6,
        "param_ratio": parameters["ratio"],
        "param_ratio_dc": ratio_dc,
        "param_c_pf": c * 1e12,
        "param_cq_pf": cq * 1e12,
        "param_v0_mv": parameters["v0_v"] * 1e3,
        "param_td_rise_ns": parameters["td_rise_s"] * 1e9,
        "param_td_fall_ns": parameters["td_fall_s"] * 1e9,
        "param_phase_delay_rise_ns": ramp["logic_rise_s"] * 1e9,
        "param_phase_delay_fall_ns": ramp["logic_fall_s"] * 1e9,
        "param_vos_mv": parameters["vos_v"] * 1e3,
        "param_t_ready_us": parameters["t_ready_s"] * 1e6,
        "param_rref0_kohm": rref[0] / 1e3,
        "param_rref_nominal_kohm": rref[nominal] / 1e3,
        "param_rref127_kohm": rref[127] / 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    times = os.times()
    print(f"bench_cpu_s = {times.user + times.system + times.children_user + times.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

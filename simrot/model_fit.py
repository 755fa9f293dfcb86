# ============================================================================
# model_fit.py  --  block figures and parameters of the real-number model
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np

from simrot.measure import MeasureError, crossings, read_columns

TARGET_HZ = 32e3
CODES = 128

# Targets of trim_sar, in hertz, named as the figures of the model bench
TARGETS = {"32k000": 32e3, "32k768": 32768.0}
REF_HZ = 16e6
FRACTION_BITS = 4
TARGET_BITS = 16

# Keys of the parameter file, in the order the bench writes them
KEYS = ("vdd_v", "ratio", "c_f", "cq_f", "v0_v", "td_rise_s", "td_fall_s", "vos_v", "t_ready_s")


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

_PRINT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# vvp reports some faults of its own, such as a case statement on a string,
# and then runs on with exit status 0.
_SIMULATOR_ERROR = re.compile(r"^(VVP ERROR|%\S+ error|.*internal error)", re.MULTILINE)


def simulator_error(text):
    """First error line that vvp printed in a log, or None."""
    found = _SIMULATOR_ERROR.search(text)
    return found[0] if found else None


def nominal_code(path):
    """The code that the untrimmed benches run, from '.param code = N' in benches/nominal_code.sp."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    match = re.search(r"^\.param\s+code\s*=\s*(\d+)\s*$", path.read_text(), re.MULTILINE)
    if not match:
        raise MeasureError(f"{path} sets no code")
    return int(match.group(1))


def read_prints(text, names):
    """Values of the lines 'name = number' in a log, each name printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = _PRINT.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        words = found.get(name, [])
        if len(words) != 1:
            raise MeasureError(f"'{name} = value' printed {len(words)} times, once expected")
        try:
            value = float(words[0])
        except ValueError:
            raise MeasureError(f"{name} = {words[0]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        values[name] = value
    return values


def read_table(path):
    """Columns of a wrdata file by their header names, any scale."""
    names, data = read_columns(path)
    return {name: data[:, index] for index, name in enumerate(names)}


def rref_by_code(table):
    """RREF in ohm at codes 0 to 127, from the columns rref_code and rref_ohm."""
    if "rref_code" not in table or "rref_ohm" not in table:
        raise MeasureError("the RREF table lacks rref_code or rref_ohm")
    codes = np.asarray(table["rref_code"], float)
    if len(codes) != CODES or not np.array_equal(codes, np.arange(CODES)):
        raise MeasureError(f"the RREF table does not hold codes 0 to {CODES - 1} once each, in order")
    rref = [float(value) for value in table["rref_ohm"]]
    if not all(value > 0 for value in rref):
        raise MeasureError("RREF is not positive at every code")
    return rref


# ----------------------------------------------------------------------------
# Ramp bench
# ----------------------------------------------------------------------------

def _first(times, after, what):
    later = [t for t in times if t > after]
    if not later:
        raise MeasureError(f"no {what} after {after * 1e6:.3f} us")
    return float(later[0])


def fit_ramp(time, vc, vdd, start, stop, origin):
    """Time constant and the value at origin of the exponential VDD - (VDD - V0) exp(-(t - origin)/tau)
    that fits VC from start to stop, by a straight line through ln(VDD - VC)."""
    time, vc = np.asarray(time, float), np.asarray(vc, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError(f"{inside.sum()} points of VC from {start * 1e6:.3f} to {stop * 1e6:.3f} us, 10 needed")
    headroom = vdd - vc[inside]
    if not np.all(headroom > 0):
        raise MeasureError("VC reaches VDD inside the fitted ramp")
    slope, intercept = np.polyfit(time[inside] - origin, np.log(headroom), 1)
    if not slope < 0:
        raise MeasureError("VC does not rise towards VDD in the fitted ramp")
    return -1 / slope, vdd - math.exp(intercept)


def ramp_parameters(wave, vdd, settle=1e-6, tail=0.5e-6):
    """Ramp, flip and phase-generator figures of the ramp bench.

    wave holds time, v(vc), v(vref), v(cmp), v(p1a), v(p2a), v(rst) and v(en). The record runs from
    enable through a first P1 ramp from the reset, one flip into P2, a whole P2 ramp and the flip
    back into P1, and on for a short tail. Each fit starts `settle` after its flip or release and ends
    where VC first reaches VREF. The P2 ramp gives V0 after the flip into P2; the tail, with the time
    constant of the P1 ramp, gives V0 after the flip back. Times are in seconds, voltages in volts."""
    names = ("time", "v(vc)", "v(vref)", "v(cmp)", "v(p1a)", "v(p2a)", "v(rst)", "v(en)")
    missing = [name for name in names if name not in wave]
    if missing:
        raise MeasureError(f"the ramp record lacks {', '.join(missing)}")
    if not vdd > 0:
        raise MeasureError("the supply is not positive")
    time, vc, vref = (np.asarray(wave[name], float) for name in names[:3])
    level = vdd / 2

    def rising(name):
        return crossings(time, wave[name], level, True)

    def falling(name):
        return crossings(time, wave[name], level, False)

    enable = _first(rising("v(en)"), -math.inf, "rise of EN")
    release = _first(falling("v(rst)"), enable, "release of RST")
    trip_p1 = _first(rising("v(cmp)"), release, "rise of CMP")
    flip_p2 = _first(rising("v(p2a)"), trip_p1, "rise of P2A")
    trip_p2 = _first(falling("v(cmp)"), flip_p2, "fall of CMP")
    flip_p1 = _first(rising("v(p1a)"), trip_p2, "rise of P1A")
    if time[-1] < flip_p1 + settle + tail:
        raise MeasureError("the record ends before the tail after the flip back into P1")

    reach = crossings(time, vc, vref, True)
    top_p1 = _first(reach, release + settle, "VC reaching VREF in P1")
    top_p2 = _first(reach, flip_p2 + settle, "VC reaching VREF in P2")
    if not (top_p1 < trip_p1 and top_p2 < trip_p2):
        raise MeasureError("CMP trips before VC reaches VREF")

    tau_p1, _ = fit_ramp(time, vc, vdd, release + settle, top_p1, release)
    tau_p2, v0_p2 = fit_ramp(time, vc, vdd, flip_p2 + settle, top_p2, flip_p2)

    # V0 after the flip back, from the tail with the P1 time constant
    inside = time >= flip_p1 + settle
    v0_p1 = vdd - float(np.mean((vdd - vc[inside]) * np.exp((time[inside] - flip_p1) / tau_p1)))

    # VC that each flip starts from, on the ramp before it
    flip_from = [vdd - (vdd - float(np.interp(top, time, vc))) * math.exp(-(flip - top) / tau)
                 for top, flip, tau in ((top_p1, flip_p2, tau_p1), (top_p2, flip_p1, tau_p2))]

    return {
        "tau_s": (tau_p1 + tau_p2) / 2,
        "tau_p1_s": tau_p1,
        "tau_p2_s": tau_p2,
        "v0_v": (v0_p1 + v0_p2) / 2,
        "v0_p1_v": v0_p1,
        "v0_p2_v": v0_p2,
        "v_flip_v": sum(flip_from) / 2,
        "ratio": float(np.interp(top_p1, time, vref) + np.interp(top_p2, time, vref)) / 2 / vdd,
        "logic_rise_s": flip_p2 - trip_p1,
        "logic_fall_s": flip_p1 - trip_p2,
        "t_ready_s": release - enable,
        "ramp_p2_s": top_p2 - flip_p2,
    }


def capacitances(tau, rref, v0, v_flip):
    """C and Cq in farad from the ramp's time constant, RREF at the ramp's code, V0 and the VC a flip starts from.

    RREF (C + Cq) is the time constant. Cq is the charge that the flip leaves on VC, V0 (C + Cq),
    as a capacitance at the flip voltage; it is the capacitance on VC that the flip does not
    reverse, where CA and CB are equal."""
    if not (tau > 0 and rref > 0 and v_flip > 0 and 0 <= v0 < v_flip):
        raise MeasureError("time constant, RREF or flip voltages out of range")
    total = tau / rref
    charge_kept = total * v0 / v_flip
    return float(total - charge_kept), float(charge_kept)


# ----------------------------------------------------------------------------
# Comparator bench
# ----------------------------------------------------------------------------

def comparator_parameters(values, logic_rise, logic_fall):
    """td_rise_s, td_fall_s and vos_v of the model from the comparator bench and the phase generator's delays.

    The bench's delays run from VC crossing VREF, while the model's run from the trip level, VREF + VOS
    for the trip that ends P1 and VREF - VOS for the one that ends P2, so VOS over the slope is taken
    out of each. The delay from CMP to the flip is added to both."""
    needed = ("delay_rise_ns", "delay_fall_ns", "offset_mv", "slope_mv_us")
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasureError(f"the comparator bench did not give {', '.join(missing)}")
    slope = values["slope_mv_us"] * 1e3   # V/s
    if not slope > 0:
        raise MeasureError("the ramp slope at the threshold is not positive")
    if not (logic_rise > 0 and logic_fall > 0):
        raise MeasureError("the phase generator's delay is not positive")
    vos = values["offset_mv"] * 1e-3
    td_rise = values["delay_rise_ns"] * 1e-9 - vos / slope + logic_rise
    td_fall = values["delay_fall_ns"] * 1e-9 + vos / slope + logic_fall
    if not (td_rise > 0 and td_fall > 0):
        raise MeasureError("a comparator delay is not positive")
    return {"td_rise_s": td_rise, "td_fall_s": td_fall, "vos_v": vos}


# ----------------------------------------------------------------------------
# Model formula
# ----------------------------------------------------------------------------

def half_period(parameters, rref, code, phase2):
    """t = RREF (C + Cq) ln((VDD - V0) / (VDD - VREF -/+ VOS)) + td, as in the model."""
    vdd = parameters["vdd_v"]
    vos = parameters["vos_v"]
    trip = parameters["ratio"] * vdd + (-vos if phase2 else vos)
    delay = parameters["td_fall_s"] if phase2 else parameters["td_rise_s"]
    return (rref[code] * (parameters["c_f"] + parameters["cq_f"])
            * math.log((vdd - parameters["v0_v"]) / (vdd - trip)) + delay)


def period(parameters, rref, code):
    return half_period(parameters, rref, code, False) + half_period(parameters, rref, code, True)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _frequency(value, what):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{what} is missing, zero or not a number")
    return value


def range_margin_pct(f_code0, f_code127, target=TARGET_HZ):
    """Margin of the target inside the trim range, in percent: the smaller of f(0)/target - 1 and 1 - f(127)/target."""
    f_code0 = _frequency(f_code0, "the frequency at code 0")
    f_code127 = _frequency(f_code127, "the frequency at code 127")
    return 100 * min(f_code0 / target - 1, 1 - f_code127 / target)


def trim_error_pct(frequency, target=TARGET_HZ):
    """|f / target - 1| in percent."""
    return 100 * abs(_frequency(frequency, "the frequency") / target - 1)


def target_word(frequency, reference=REF_HZ):
    """The target port of trim_sar: reference cycles in two periods of the frequency, with
    FRACTION_BITS fraction bits, rounded to the nearest step."""
    frequency = _frequency(frequency, "the target frequency")
    reference = _frequency(reference, "the reference frequency")
    word = round(2 * reference / frequency * 2 ** FRACTION_BITS)
    if not 0 < word < 2 ** TARGET_BITS:
        raise MeasureError(f"{frequency:g} Hz needs a target of {word}, outside {TARGET_BITS} bits")
    return word


def agree_pct(model_period, transistor_period):
    """|T_model - T_transistor| / T_transistor in percent."""
    model_period = _frequency(model_period, "the model's period")
    transistor_period = _frequency(transistor_period, "the transistor period")
    return 100 * abs(model_period - transistor_period) / transistor_period


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def format_parameters(parameters, rref, comments):
    """Text of a parameter file: '#' comment lines, then 'key value' lines and one 'rref_ohm CODE VALUE' line a code."""
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise MeasureError(f"parameters lack {', '.join(missing)}")
    if len(rref) != CODES:
        raise MeasureError(f"{len(rref)} RREF values, {CODES} needed")
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{key:<10} {parameters[key]:.10g}" for key in KEYS]
    lines += [f"rref_ohm {code:3d} {value:.10g}" for code, value in enumerate(rref)]
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """Parameters and the 128 RREF values of a parameter file, checked as strictly as the model reads it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    parameters, rref = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "rref_ohm" and len(words) == 3:
                code, value = int(words[1]), float(words[2])
                if not 0 <= code < CODES or code in rref:
                    raise ValueError
                rref[code] = value
            elif words[0] in KEYS and len(words) == 2 and words[0] not in parameters:
                parameters[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a parameter line") from None
    missing = [key for key in KEYS if key not in parameters]
    if missing or len(rref) != CODES:
        raise MeasureError(f"{path}: lacks {', '.join(missing) or 'RREF at some code'}")
    if not all(math.isfinite(value) for value in list(parameters.values()) + list(rref.values())):
        raise MeasureError(f"{path}: a value is not finite")
    return parameters, [rref[code] for code in range(CODES)]

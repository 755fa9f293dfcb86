# ============================================================================
# test_model_fit.py  --  known answers of the model bench's measurements
# ============================================================================

import math

import numpy as np
import pytest

from simrot.measure import MeasureError
from simrot.model_fit import (CODES, KEYS, agree_pct, capacitances, comparator_parameters, fit_ramp,
                              format_parameters, half_period, nominal_code, period, ramp_parameters,
                              range_margin_pct,
                              read_parameters, read_prints, read_table, rref_by_code, simulator_error,
                              target_word, trim_error_pct)

VDD = 1.2


# Nominal code

def test_nominal_code(tmp_path):
    deck = tmp_path / "nominal_code.sp"
    deck.write_text("* nominal\n.param codes = 12\n.param code = 58\n")
    assert nominal_code(deck) == 58


def test_nominal_code_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        nominal_code(tmp_path / "absent.sp")
    deck = tmp_path / "nominal_code.sp"
    deck.write_text(".param code = fifty\n")
    with pytest.raises(MeasureError, match="sets no code"):
        nominal_code(deck)


# Simulator output

def test_read_prints():
    log = "Circuit: x\ndelay_rise_ns = 9.328e+01\n  offset_mv = -6.27e-02\nother = 1\n"
    values = read_prints(log, ["delay_rise_ns", "offset_mv"])
    assert values == {"delay_rise_ns": pytest.approx(93.28), "offset_mv": pytest.approx(-0.0627)}


@pytest.mark.parametrize("log", ["offset_mv = 1\n", "delay_rise_ns = 1\ndelay_rise_ns = 2\noffset_mv = 1\n",
                                 "delay_rise_ns = abc\noffset_mv = 1\n", "delay_rise_ns = nan\noffset_mv = 1\n"])
def test_read_prints_fails_on_missing_repeated_or_garbled(log):
    with pytest.raises(MeasureError):
        read_prints(log, ["delay_rise_ns", "offset_mv"])


def rref_file(path, rows):
    path.write_text(" v-sweep rref_code rref_ohm\n" + "".join(f" {c} {c} {r}\n" for c, r in rows))
    return path


def test_rref_table(tmp_path):
    rows = [(code, 1e6 + 8e3 * code) for code in range(CODES)]
    rref = rref_by_code(read_table(rref_file(tmp_path / "rref.txt", rows)))
    assert rref[0] == pytest.approx(1e6)
    assert rref[58] == pytest.approx(1.464e6)
    assert rref[127] == pytest.approx(2.016e6)


@pytest.mark.parametrize("change", ["missing", "order", "negative"])
def test_rref_table_fails_on_bad_codes(tmp_path, change):
    rows = [(code, 1e6 + 8e3 * code) for code in range(CODES)]
    if change == "missing":
        del rows[77]
    elif change == "order":
        rows[3], rows[4] = rows[4], rows[3]
    else:
        rows[10] = (10, -1.0)
    with pytest.raises(MeasureError):
        rref_by_code(read_table(rref_file(tmp_path / "rref.txt", rows)))


def test_table_fails_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.txt")
    (tmp_path / "garbled.txt").write_text("a b\n1 2\n3 x\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "garbled.txt")


# Ramp bench

def test_fit_ramp_recovers_tau_and_v0():
    time = np.linspace(10e-6, 25e-6, 3001)
    vc = VDD - (VDD - 0.03) * np.exp(-(time - 10e-6) / 16e-6)
    tau, v0 = fit_ramp(time, vc, VDD, 11e-6, 25e-6, 10e-6)
    assert tau == pytest.approx(16e-6, rel=1e-6)
    assert v0 == pytest.approx(0.03, abs=1e-6)


def test_fit_ramp_fails_on_a_short_or_falling_ramp():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        fit_ramp(time, np.full_like(time, 0.5), VDD, 0.2e-6, 0.201e-6, 0)
    with pytest.raises(MeasureError):
        fit_ramp(time, 0.5 - time * 1e5, VDD, 0, 1e-6, 0)


def ramp_record(tau_p1=16.0e-6, tau_p2=16.2e-6, v0_p1=0.036, v0_p2=0.032, logic_rise=20e-9, logic_fall=30e-9,
                vref=0.76, late=50e-9, enable=3e-6, release=10e-6, reset_level=0.04, tail=2e-6, step=5e-9):
    """A ramp bench record with known figures: P1 from the reset level at release, a flip into P2 at
    `late` + logic_rise after VC reaches VREF, a P2 ramp, the flip back at `late` + logic_fall after
    VC reaches VREF again, and a tail. Logic nets have 10 ns linear edges centred on their events."""
    top_p1 = release + tau_p1 * math.log((VDD - reset_level) / (VDD - vref))
    trip_p1 = top_p1 + late
    flip_p2 = trip_p1 + logic_rise
    top_p2 = flip_p2 + tau_p2 * math.log((VDD - v0_p2) / (VDD - vref))
    trip_p2 = top_p2 + late
    flip_p1 = trip_p2 + logic_fall
    time = np.arange(0, flip_p1 + tail, step)
    vc = np.where(time < release, reset_level,
                  VDD - (VDD - reset_level) * np.exp(-(time - release) / tau_p1))
    ramp_p2 = VDD - (VDD - v0_p2) * np.exp(-(time - flip_p2) / tau_p2)
    vc = np.where(time >= flip_p2, ramp_p2, vc)
    vc = np.where(time >= flip_p1, VDD - (VDD - v0_p1) * np.exp(-(time - flip_p1) / tau_p1), vc)

    def high(start, stop=math.inf):
        return VDD * (np.clip((time - start) / 10e-9 + 0.5, 0, 1) - np.clip((time - stop) / 10e-9 + 0.5, 0, 1))

    wave = {
        "time": time,
        "v(vc)": vc,
        "v(vref)": np.full_like(time, vref),
        "v(cmp)": high(trip_p1, trip_p2),
        "v(p1a)": high(release, trip_p1) + high(flip_p1),
        "v(p2a)": high(flip_p2, trip_p2),
        "v(rst)": VDD - high(release),
        "v(en)": high(enable),
    }
    return wave


def test_ramp_parameters_known_answers():
    figures = ramp_parameters(ramp_record(), VDD)
    assert figures["tau_p1_s"] == pytest.approx(16.0e-6, rel=1e-4)
    assert figures["tau_p2_s"] == pytest.approx(16.2e-6, rel=1e-4)
    assert figures["tau_s"] == pytest.approx(16.1e-6, rel=1e-4)
    assert figures["v0_p1_v"] == pytest.approx(0.036, abs=1e-5)
    assert figures["v0_p2_v"] == pytest.approx(0.032, abs=1e-5)
    assert figures["v0_v"] == pytest.approx(0.034, abs=1e-5)
    assert figures["logic_rise_s"] == pytest.approx(20e-9, abs=1e-12)
    assert figures["logic_fall_s"] == pytest.approx(30e-9, abs=1e-12)
    assert figures["t_ready_s"] == pytest.approx(7e-6, abs=1e-12)
    assert figures["ratio"] == pytest.approx(0.76 / VDD)
    # VC goes on rising for 70 ns past VREF before the flip into P2 and 80 ns before the flip back
    flip_from = VDD - 0.44 * (math.exp(-70e-9 / 16.0e-6) + math.exp(-80e-9 / 16.2e-6)) / 2
    assert figures["v_flip_v"] == pytest.approx(flip_from, abs=1e-6)


def test_ramp_parameters_keep_the_phases_apart():
    figures = ramp_parameters(ramp_record(tau_p1=16.2e-6, tau_p2=16.0e-6, v0_p1=0.032, v0_p2=0.036,
                                          logic_rise=30e-9, logic_fall=20e-9), VDD)
    assert figures["tau_p1_s"] == pytest.approx(16.2e-6, rel=1e-4)
    assert figures["tau_p2_s"] == pytest.approx(16.0e-6, rel=1e-4)
    assert figures["v0_p1_v"] == pytest.approx(0.032, abs=1e-5)
    assert figures["v0_p2_v"] == pytest.approx(0.036, abs=1e-5)
    assert figures["logic_rise_s"] == pytest.approx(30e-9, abs=1e-12)
    assert figures["logic_fall_s"] == pytest.approx(20e-9, abs=1e-12)


def test_ramp_parameters_fail_on_short_or_incomplete_records():
    with pytest.raises(MeasureError):
        ramp_parameters(ramp_record(tail=0.2e-6), VDD)
    wave = ramp_record()
    del wave["v(p2a)"]
    with pytest.raises(MeasureError):
        ramp_parameters(wave, VDD)
    wave = ramp_record()
    wave["v(rst)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(MeasureError):
        ramp_parameters(wave, VDD)


def test_capacitances():
    c, cq = capacitances(16e-6, 1.6e6, 0.03, 0.75)
    assert c + cq == pytest.approx(10e-12)
    assert cq == pytest.approx(0.4e-12)
    assert c == pytest.approx(9.6e-12)
    with pytest.raises(MeasureError):
        capacitances(16e-6, 1.6e6, 0.8, 0.75)
    with pytest.raises(MeasureError):
        capacitances(16e-6, -1.6e6, 0.03, 0.75)


# Comparator bench

def test_comparator_parameters_take_the_offset_out_with_its_sign():
    bench = {"delay_rise_ns": 100, "delay_fall_ns": 120, "offset_mv": 1.0, "slope_mv_us": 25}
    figures = comparator_parameters(bench, 10e-9, 15e-9)
    assert figures["vos_v"] == pytest.approx(1e-3)
    assert figures["td_rise_s"] == pytest.approx(70e-9)
    assert figures["td_fall_s"] == pytest.approx(175e-9)
    bench["offset_mv"] = -1.0
    figures = comparator_parameters(bench, 10e-9, 15e-9)
    assert figures["vos_v"] == pytest.approx(-1e-3)
    assert figures["td_rise_s"] == pytest.approx(150e-9)
    assert figures["td_fall_s"] == pytest.approx(95e-9)


def test_comparator_parameters_fail_on_missing_or_bad_values():
    bench = {"delay_rise_ns": 100, "delay_fall_ns": 120, "offset_mv": 1.0, "slope_mv_us": 25}
    with pytest.raises(MeasureError):
        comparator_parameters({k: v for k, v in bench.items() if k != "offset_mv"}, 10e-9, 15e-9)
    with pytest.raises(MeasureError):
        comparator_parameters(dict(bench, slope_mv_us=0), 10e-9, 15e-9)
    with pytest.raises(MeasureError):
        comparator_parameters(bench, -10e-9, 15e-9)


# Model formula

PARAMETERS = {"vdd_v": 1.2, "ratio": 0.5, "c_f": 9e-12, "cq_f": 1e-12, "v0_v": 0.0,
              "td_rise_s": 100e-9, "td_fall_s": 200e-9, "vos_v": 0.01, "t_ready_s": 5e-6}
RREF = [1e6 + 1e4 * code for code in range(CODES)]


def test_half_periods():
    assert half_period(PARAMETERS, RREF, 0, False) == pytest.approx(10e-6 * math.log(1.2 / 0.59) + 100e-9)
    assert half_period(PARAMETERS, RREF, 0, True) == pytest.approx(10e-6 * math.log(1.2 / 0.61) + 200e-9)
    assert period(PARAMETERS, RREF, 127) == pytest.approx(
        22.7e-6 * (math.log(1.2 / 0.59) + math.log(1.2 / 0.61)) + 300e-9)


# Figures

def test_range_margin_picks_the_smaller_side():
    assert range_margin_pct(36e3, 24e3) == pytest.approx(12.5)
    assert range_margin_pct(40e3, 30e3) == pytest.approx(6.25)
    assert range_margin_pct(30e3, 24e3) == pytest.approx(-6.25)


def test_trim_error_on_both_sides():
    assert trim_error_pct(32.16e3) == pytest.approx(0.5)
    assert trim_error_pct(31.84e3) == pytest.approx(0.5)
    assert trim_error_pct(32.32e3) == pytest.approx(1.0)


def test_figures_at_32k768():
    assert range_margin_pct(36e3, 24e3, 32768) == pytest.approx(100 * (36 / 32.768 - 1))
    assert range_margin_pct(45e3, 31e3, 32768) == pytest.approx(100 * (1 - 31 / 32.768))
    assert trim_error_pct(32768 * 1.005, 32768) == pytest.approx(0.5)
    assert trim_error_pct(32e3, 32768) == pytest.approx(100 * 768 / 32768)


def test_agree_is_relative_to_the_transistors():
    assert agree_pct(31.5e-6, 31.0e-6) == pytest.approx(0.5 / 31.0 * 100)
    assert agree_pct(31.0e-6, 31.5e-6) == pytest.approx(0.5 / 31.5 * 100)


@pytest.mark.parametrize("call", [lambda: range_margin_pct(0, 24e3), lambda: range_margin_pct(36e3, math.nan),
                                  lambda: trim_error_pct(-1), lambda: agree_pct(31e-6, 0),
                                  lambda: agree_pct(math.inf, 31e-6)])
def test_figures_fail_on_missing_values(call):
    with pytest.raises(MeasureError):
        call()


# Target of the search

def test_target_words():
    assert target_word(32e3) == 16000
    assert target_word(32768) == 15625
    assert target_word(64e3) == 8000
    assert target_word(32e3, reference=8e6) == 8000
    assert target_word(30e3) == 17067


@pytest.mark.parametrize("frequency", [0, -32768, math.nan, 7e3])
def test_target_word_fails_on_bad_or_unreachable_frequencies(frequency):
    with pytest.raises(MeasureError):
        target_word(frequency)


# Parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(format_parameters(PARAMETERS, RREF, ["generated by a test"]))
    text = path.read_text()
    assert text.startswith("# generated by a test\n")
    parameters, rref = read_parameters(path)
    assert parameters == pytest.approx(PARAMETERS)
    assert rref == pytest.approx(RREF)


def test_parameter_file_needs_every_key():
    with pytest.raises(MeasureError):
        format_parameters({k: v for k, v in PARAMETERS.items() if k != "vos_v"}, RREF, [])
    with pytest.raises(MeasureError):
        format_parameters(PARAMETERS, RREF[:-1], [])


@pytest.mark.parametrize("change", ["garbled", "missing_key", "duplicate_code", "unknown_key"])
def test_bad_parameter_file_fails(tmp_path, change):
    lines = format_parameters(PARAMETERS, RREF, ["x"]).splitlines()
    if change == "garbled":
        lines = [line.replace("0.5", "half") if line.startswith("ratio") else line for line in lines]
    elif change == "missing_key":
        lines = [line for line in lines if not line.startswith(KEYS[3])]
    elif change == "duplicate_code":
        lines.append("rref_ohm 5 1e6")
    else:
        lines.append("vdd 1.2")
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_parameters(path)
    with pytest.raises(MeasureError):
        read_parameters(tmp_path / "none.txt")


def test_simulator_error_found_in_a_log():
    log = "model_returned_code = 57\nVVP ERROR: %cmp/u operand width mismatch\n"
    assert simulator_error(log).startswith("VVP ERROR")
    assert simulator_error("%load/v error: Net arg not a signal?\n").startswith("%load/v error")
    assert simulator_error("model_returned_code = 57\nmodel_done_us = 516\n") is None

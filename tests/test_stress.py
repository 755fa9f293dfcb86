# ============================================================================
# test_stress.py  --  known answers of the device voltage measurement
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from simrot.measure import MeasureError
from simrot.stress import device_stress, mosfets, read_netlists

CASES = Path(__file__).resolve().parent / "cases" / "stress"
TIME  = np.linspace(0, 10e-9, 11)


def netlist():
    return read_netlists(CASES / "cells.spice", CASES / "top.sp")


def pulse(base, peak, at):
    value = np.full(TIME.shape, float(base))
    value[at] = peak
    return value


def wave(a_peak=1.6, inner_dip=-0.25):
    return {
        "time":             TIME,
        "v(vdd)":           np.full(TIME.shape, 1.2),
        "v(g)":             np.full(TIME.shape, 0.05),
        "v(gb)":            np.full(TIME.shape, 1.2),
        "v(a)":             pulse(0.5, a_peak, 5),
        "v(xdut.xsw.mid)":  np.full(TIME.shape, 0.3),
        "v(xdut.inner)":    pulse(0.1, inner_dip, 7),
    }


# Netlists

def test_nodes_through_two_levels():
    devices = {device.name: device for device in mosfets(*netlist(), "xdut.xsw")}
    assert sorted(devices) == ["xdut.xsw.xn1", "xdut.xsw.xn2", "xdut.xsw.xp"]
    assert devices["xdut.xsw.xn1"].nodes == ("a", "g", "xdut.xsw.mid", "0")
    assert devices["xdut.xsw.xn2"].nodes == ("xdut.xsw.mid", "g", "xdut.inner", "0")
    assert devices["xdut.xsw.xp"].nodes == ("a", "gb", "xdut.inner", "vdd")
    assert devices["xdut.xsw.xp"].kind == "p"


def test_gate_filter():
    devices = mosfets(*netlist(), "xdut.xsw", gates=["GB"])
    assert [device.name for device in devices] == ["xdut.xsw.xp"]


def test_cell_without_mosfets_fails():
    with pytest.raises(MeasureError):
        mosfets(*netlist(), "xdut.xsw", gates=["NONE"])


def test_unknown_instance_fails():
    with pytest.raises(MeasureError):
        mosfets(*netlist(), "xdut.xother")


def test_unclosed_subcircuit_fails():
    with pytest.raises(MeasureError):
        read_netlists(CASES / "unclosed.spice")


def test_instance_with_missing_node_fails():
    with pytest.raises(MeasureError):
        mosfets(*read_netlists(CASES / "cells.spice", CASES / "short_instance.sp"), "xdut.xsw")


def test_missing_file_fails():
    with pytest.raises(MeasureError):
        read_netlists(CASES / "absent.spice")


# Stress

def test_largest_voltage_and_pmos_forward_bias():
    stress = device_stress(mosfets(*netlist(), "xdut.xsw"), wave(), 0, 10e-9)
    assert stress.volts == pytest.approx(1.6)
    assert stress.volts_where == "xdut.xsw.xn1 db"
    assert stress.forward == pytest.approx(0.4)
    assert stress.forward_where == "xdut.xsw.xp db"


def test_nmos_forward_bias_has_its_sign():
    stress = device_stress(mosfets(*netlist(), "xdut.xsw"), wave(a_peak=0.5), 0, 10e-9)
    assert stress.forward == pytest.approx(0.25)
    assert stress.forward_where == "xdut.xsw.xn2 sb"


def test_worst_in_both_orders():
    devices = mosfets(*netlist(), "xdut.xsw")
    forward = device_stress(devices, wave(), 0, 10e-9)
    backward = device_stress(list(reversed(devices)), wave(), 0, 10e-9)
    assert (forward.volts, forward.forward) == pytest.approx((backward.volts, backward.forward))
    assert forward.forward_where == backward.forward_where == "xdut.xsw.xp db"


def test_window_leaves_out_earlier_peak():
    stress = device_stress(mosfets(*netlist(), "xdut.xsw"), wave(), 6e-9, 10e-9)
    assert stress.volts == pytest.approx(1.2 + 0.25)
    assert stress.forward == pytest.approx(0.25)


def test_missing_waveform_fails():
    waves = wave()
    del waves["v(xdut.xsw.mid)"]
    with pytest.raises(MeasureError):
        device_stress(mosfets(*netlist(), "xdut.xsw"), waves, 0, 10e-9)


def test_empty_window_fails():
    with pytest.raises(MeasureError):
        device_stress(mosfets(*netlist(), "xdut.xsw"), wave(), 20e-9, 30e-9)

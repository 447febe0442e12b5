import importlib.util
import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from coqladder import model, model_yield
from coqladder.linearity import SweepError, read_sweep

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CODES = np.arange(model.CODES)


def recorded():
    return read_sweep(CASES / "model_recorded_gain1.txt")


def equal_units():
    return read_sweep(CASES / "model_equal_units_gain1.txt")


def recorded_converter():
    return model.from_json(json.loads((CASES / "model_elements.json").read_text())["converter"])


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# IDEAL LADDER

def test_ideal_ladder_gives_code_times_reference():
    converter = model.ideal_converter(reference_v=1.2)
    assert model.ladder_volts(converter) == pytest.approx(CODES * 1.2 / 256, abs=1e-12)


def test_ideal_ranges():
    converter = model.ideal_converter(reference_v=1.2)
    assert model.output_volts(converter, 1) == pytest.approx(CODES * 1.2 / 256, abs=1e-12)
    assert model.output_volts(converter, 2) == pytest.approx(CODES * 2.4 / 256, abs=1e-12)


def test_ideal_ladder_does_not_depend_on_the_unit():
    volts = [model.ladder_volts(model.ideal_converter(unit_ohm=ohms)) for ohms in (1e3, 26e3, 1e6)]
    assert volts[0] == pytest.approx(volts[1], abs=1e-12)
    assert volts[2] == pytest.approx(volts[1], abs=1e-12)


def test_tiny_switches_match_ideal_switches():
    ideal = model.ideal_converter()
    tiny = replace(ideal, switches=[replace(switch, resistance_ohm=1e-6) for switch in ideal.switches])
    assert model.ladder_volts(tiny) == pytest.approx(model.ladder_volts(ideal), abs=1e-9)


def test_ladder_noise_is_that_of_its_output_resistance():
    # an ideal R-2R ladder looks like one unit from its output at every code
    density, shares = model.ladder_noise(model.ideal_converter(unit_ohm=26e3), 85, 27.0)
    assert density == pytest.approx(4 * model.BOLTZMANN * 300.15 * 26e3, rel=1e-9)
    assert sum(shares.values()) == pytest.approx(density, rel=1e-12)


def test_finite_gain_and_offset():
    converter = model.ideal_converter()
    converter.buffers[2] = model.Buffer(offset_v=1e-3, input_per_output=1e-4)
    volts = model.output_volts(converter, 2)
    assert volts == pytest.approx((CODES * 1.2 / 256 - 1e-3) / (0.5 + 1e-4), abs=1e-12)


def test_floating_node_is_an_error():
    converter = model.ideal_converter()
    converter.units.append(model.Resistor("stray", "FLOAT_A", "FLOAT_B", 1e3))
    with pytest.raises(model.ModelError):
        model.ladder_volts(converter)


def test_negative_resistance_is_an_error():
    converter = model.ideal_converter()
    converter.units[3] = replace(converter.units[3], resistance_ohm=-1.0)
    with pytest.raises(model.ModelError):
        model.ladder_volts(converter)


# COMPARISON

def test_curve_against_itself():
    assert model.residual_ratio(recorded(), recorded(), equal_units()) == 0.0
    assert model.inl_error_lsb(recorded(), recorded()) == 0.0


def test_equal_unit_curve_in_both_orders():
    forward = model.inl_error_lsb(recorded(), equal_units())
    assert forward > 0
    assert model.inl_error_lsb(equal_units(), recorded()) == pytest.approx(forward, abs=1e-15)
    assert model.residual_ratio(equal_units(), recorded(), equal_units()) == pytest.approx(1.0, abs=1e-12)
    assert model.residual_ratio(recorded(), equal_units(), recorded()) == pytest.approx(1.0, abs=1e-12)


def test_model_of_recorded_elements_follows_recorded_curve():
    converter = recorded_converter()
    volts = model.output_volts(converter, 1)
    assert model.inl_error_lsb(volts, recorded()) < 0.1
    equal = model.output_volts(model.with_equal_units(converter), 1)
    assert equal == pytest.approx(equal_units(), abs=1e-9)
    assert model.residual_ratio(volts, recorded(), equal) < 0.5


def test_garbled_curve_fails():
    with pytest.raises(SweepError):
        read_sweep(CASES / "model_garbled_gain1.txt")


def test_unreadable_point_in_comparison_fails():
    garbled = recorded()
    garbled[200] = math.nan
    with pytest.raises(SweepError):
        model.residual_ratio(garbled, recorded(), equal_units())


def test_equal_model_that_matches_has_no_scale():
    with pytest.raises(model.ModelError):
        model.residual_ratio(recorded(), recorded(), recorded())


# ELEMENT FILES

def test_elements_round_trip():
    converter = recorded_converter()
    again = model.from_json(json.loads(json.dumps(model.to_json(converter))))
    assert model.ladder_volts(again) == pytest.approx(model.ladder_volts(converter), abs=0)


def test_incomplete_elements_fail():
    data = json.loads((CASES / "model_elements.json").read_text())["converter"]
    del data["divider_ratio"]
    with pytest.raises(model.ModelError):
        model.from_json(data)


# NOISE TOTALS

def test_device_noise_is_summed_from_components():
    # the device total of an OSDI resistor counts its body noise twice
    entries = [("onoise_total", 2.0712e-5),
               ("onoise_total_n.xr.nr1", 2.928e-5),
               ("onoise_total_n.xr.nr1_body thermal noise", 2.0698e-5),
               ("onoise_total_n.xr.nr1_end 1 resistance thermal noise", 5.386e-7),
               ("onoise_total_n.xr.nr1_end 2 resistance thermal noise", 5.386e-7),
               ("onoise_total_rl", 3.3e-9),
               ("onoise_total_rl_thermal", 3.3e-9),
               ("onoise_total_rl2", 1e-9)]
    devices = bench().noise_devices(entries)
    assert devices["n.xr.nr1"] == pytest.approx(math.sqrt(2.0698e-5 ** 2 + 2 * 5.386e-7 ** 2))
    assert devices["rl"] == pytest.approx(3.3e-9)
    assert devices["rl2"] == pytest.approx(1e-9)


def test_non_finite_noise_fails():
    module = bench()
    with pytest.raises(module.BenchError):
        module.noise_devices([("onoise_total_n.xm.nsg13_hv_nmos", 1e-6),
                              ("onoise_total_n.xm.nsg13_hv_nmos_idid", math.nan)])


# YIELD MARGINS

def test_margin_takes_the_nearer_limit():
    # mean 0.2 and sigma 0.1, then mean 1.998 and sigma 0.002
    assert model_yield.margin([0.1, 0.2, 0.3], high=0.5) == pytest.approx(3.0)
    assert model_yield.margin([1.996, 1.998, 2.000], 1.994, 2.006) == pytest.approx(2.0)
    assert model_yield.margin([1.996, 1.998, 2.000], 1.990, 2.006) == pytest.approx(4.0)

# ----------------------------------------------------------------
# test_cds_sizing.py: sampling capacitor and switch of the CDS cell
# ----------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cds_sizing", ROOT / "blocks" / "cds_cell" / "sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def test_capacitor_by_hand():
    # a third of the channel's noise at its goal: 1000 x 1.602e-19 C x 5.3 mV/fC / 3 = 283.0 uV for two samples,
    # so C >= 2 kT / (283 uV)^2 = 2 x 1.381e-23 x 358.15 / 8.01e-8 = 123.5 fF at 85 C; the read of five
    # cells of 3.8 fF each keeps 94 % with C >= 19 fF x 0.94 / 0.06 = 297.7 fF, which sets the size
    found = sizing.capacitor_size()
    assert found["budget_uv"] == pytest.approx(283.05, abs=0.05)
    assert found["noise_ff"] == pytest.approx(123.45, abs=0.1)
    assert found["read_ff"] == pytest.approx(297.67, abs=0.05)
    # 2.00 fF/um2 x (12.05 + 0.15)^2 = 297.7 fF, and 12.04 um would give 297.2 fF, too little
    assert found["side_um"] == pytest.approx(12.05)
    assert 2.0 * (12.04 + 0.15) ** 2 < found["least_ff"] <= found["value_ff"]


def test_settling_against_the_on_resistance():
    # from 650 mV away to 0.5 mV takes ln(1300) = 7.17 time constants of Ron x C, at the least drive
    value = sizing.capacitor_size()["value_ff"] * 1e-15
    level = sizing.BASELINE[("ss", -20)]
    ron = sizing.simulate(sizing.resistance_deck(sizing.SWITCH_WIDTH, "ss", -20, level), ("ron",))["ron"]
    point = sizing.switch_point("nfet", sizing.SWITCH_WIDTH, "ss", -20, value)
    hand = ron * value * math.log(650 / 0.5) * 1e9
    # Ron is taken at VIN, where the drive is least; far from VIN the capacitor's side is the source
    # and the switch conducts better, so the run settles somewhat sooner than the hand figure; the
    # bounds fail a settling time off by a factor of 2 either way
    assert 0.5 * hand < point["settle_ns"] < 1.5 * hand + 1.0
    assert point["settle_ns"] < sizing.WINDOW


def test_ktc_against_a_second_simulation():
    value = sizing.capacitor_size()["value_ff"] * 1e-15
    noise = sizing.ktc(sizing.SWITCH_WIDTH, value)
    assert noise["ratio"] == pytest.approx(1.0, abs=0.05)
    assert noise["hand_uv"] == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / value) * 1e6)


def test_pedestal_by_hand():
    # half the channel charge, Cox W L (1.8 - 0.76 - 0.65) / 2 = 2.34 fF x 0.39 V / 2, and the overlap's
    # feedthrough, 1.88 um x 0.245 fF/um x 1.8 V, both over 297.7 fF: -1.5 and -2.8 mV, about -4.3 mV
    value = sizing.capacitor_size()["value_ff"] * 1e-15
    point = sizing.switch_point("nfet", sizing.SWITCH_WIDTH, "tt", 27, value)
    hand = -(2.34 * 0.39 / 2 + 1.88 * 0.245 * 1.8) / (value * 1e15) * 1e3
    assert 0.5 * hand > point["pedestal_base_mv"] > 2 * hand
    assert abs(point["pedestal_low_mv"] - point["pedestal_base_mv"]) < 2.0

import math
import tomllib

import pytest

from tiaro import devices, equations
from tiaro.equations import EquationError, FourPath, Resistive
from tiaro.sizing import MixerSizing

LO = 2440e6


@pytest.fixture(scope="module")
def typical():
    return devices.load("sg13g2", "tt")


@pytest.fixture(scope="module")
def table(root):
    return tomllib.loads((root / "tiaro/kits/data/sg13g2.toml").read_text())


def test_window_coefficients():
    assert abs(equations.window_coefficient(1)) == pytest.approx(math.sqrt(2) / (2 * math.pi), rel=1e-12)
    assert abs(equations.window_coefficient(-3)) == pytest.approx(math.sqrt(2) / (6 * math.pi), rel=1e-12)
    assert equations.harmonic_orders(7) == [1, -3, 5, -7]
    total = sum(4 * abs(equations.window_coefficient(order))**2 for order in equations.harmonic_orders(99999))
    assert total == pytest.approx(0.25, rel=1e-4)


def test_l_section_by_hand():
    # Q = sqrt(300/50 - 1), L = Q Rs / w, C = Q / (R w)
    section = equations.l_section(50, 300, LO)
    omega = 2 * math.pi * LO
    assert section.inductance == pytest.approx(math.sqrt(5) * 50 / omega, rel=1e-9)
    assert section.inductance == pytest.approx(7.293e-9, rel=1e-3)
    assert section.capacitance == pytest.approx(486.2e-15, rel=1e-3)
    assert section.quality(LO) == pytest.approx(math.sqrt(5), rel=1e-9)
    assert section.impedance(LO) == pytest.approx(300, rel=1e-9)
    assert section.s11_db(LO, 300) < -100

    # a lossless match keeps the mismatch: twice the load is |gamma| = 1/3
    assert section.s11_db(LO, 600) == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    assert section.s11_db(LO, 150) == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)


def test_l_section_matches_a_complex_load():
    load = 700 - 400j
    section = equations.l_section(50, load, LO)
    assert section.impedance(LO) == pytest.approx(load.conjugate(), rel=1e-9)
    assert section.s11_db(LO, load) < -100


def test_l_section_quality_limit():
    equations.l_section(50, 1300, LO, q_max=5)
    with pytest.raises(EquationError, match="loaded Q of 5.01"):
        equations.l_section(50, 1305, LO, q_max=5)
    with pytest.raises(EquationError, match="under the 50 ohm source"):
        equations.l_section(50, 40, LO)
    with pytest.raises(EquationError, match="no resistance"):
        equations.l_section(50, -20j, LO)


def test_resistive_source_pole_is_four_rc():
    model = FourPath(Resistive(50), 100, 20e-12, LO, harmonics=99999)
    assert model.time_constant() == pytest.approx(4 * 150 * 20e-12, rel=1e-4)
    assert model.time_constant() == pytest.approx(12e-9, rel=1e-4)
    assert model.pole_hz() == pytest.approx(1 / (2 * math.pi * 12e-9), rel=1e-4)


def test_resistive_source_suppression_is_first_order():
    model = FourPath(Resistive(50), 100, 20e-12, LO, harmonics=99999)
    pole = 1 / (2 * math.pi * 12e-9)
    expected = 10 * math.log10((1 + (44e6 / pole)**2) / (1 + (1e6 / pole)**2))
    assert model.suppression_db(1e6, 44e6) == pytest.approx(expected, abs=0.01)


def test_stiff_source_input_impedance_and_gain():
    model = FourPath(Resistive(0), 20, 40e-12, LO, harmonics=99999)
    response = model.response(0)
    assert response.input_impedance.real == pytest.approx(20 / (1 - 8 / math.pi**2), rel=1e-3)
    assert response.input_impedance.real == pytest.approx(105.58, rel=1e-3)
    assert response.gain_db == pytest.approx(20 * math.log10(4 * math.sqrt(2) / math.pi), abs=1e-3)
    assert response.gain_db == pytest.approx(5.11, abs=0.01)


def test_harmonics_of_the_match_raise_the_pole():
    # the shunt capacitor shorts the odd harmonics, so the nodes charge faster than 4 (R + Rs) C
    section = equations.l_section(50, 300, LO)
    matched = FourPath(section, 100, 20e-12, LO)
    plain = FourPath(Resistive(300), 100, 20e-12, LO)
    assert plain.time_constant() == pytest.approx(4 * 400 * 20e-12, rel=0.01)
    assert matched.time_constant() < 0.9 * plain.time_constant()

    # the fundamental alone carries 8 / pi^2 of the charge: tau = C (R + 300) pi^2 / 2
    fundamental = FourPath(section, 100, 20e-12, LO, harmonics=1)
    assert fundamental.time_constant() == pytest.approx(20e-12 * 400 * math.pi**2 / 2, rel=0.01)


def test_match_settles_to_its_own_input_impedance():
    model = FourPath(Resistive(50), 150, 20e-12, LO)
    section, impedance = equations.match(model, 50, LO + 1e6)
    loaded = FourPath(section, 150, 20e-12, LO).response(1e6).input_impedance
    assert loaded == pytest.approx(impedance, rel=1e-5)
    assert section.s11_db(LO + 1e6, loaded) < -40


def test_bad_model_is_refused():
    with pytest.raises(EquationError):
        FourPath(Resistive(50), 100, 0.0, LO)
    with pytest.raises(EquationError):
        FourPath(Resistive(50), -1, 1e-12, LO)


def test_on_resistance_at_a_grid_point(typical, table):
    row = table["tt"]["nmos"]["ron_ohm_um"][0][2]
    expected = row[table["vgs"].index(1.2)] / 2.4
    assert typical.nmos.resistance(2.4, 0.13, 2, 1.2) == pytest.approx(expected, rel=1e-9)
    assert typical.nmos.resistance(2.4, 0.13, 2, 1.2) == pytest.approx(705 / 2.4, rel=0.05)


def test_gate_capacitance_at_a_grid_point(typical, table):
    per_um = table["tt"]["nmos"]["gate_ff_um"][0][2]
    assert typical.nmos.gate_capacitance(7.2, 0.13, 6) == pytest.approx(per_um * 7.2e-15, rel=1e-9)
    assert typical.nmos.gate_capacitance(7.2, 0.13, 6) == pytest.approx(10.7e-15, rel=0.01)


def test_outside_the_characterised_range_is_refused(typical):
    with pytest.raises(devices.DeviceError, match="outside the characterised"):
        typical.nmos.resistance(2.4, 0.1, 2, 1.2)
    with pytest.raises(devices.DeviceError, match="finger width 0.1 um"):
        typical.nmos.resistance(0.2, 0.13, 2, 1.2)
    with pytest.raises(devices.DeviceError, match="vgs = 2"):
        typical.nmos.resistance(2.4, 0.13, 2, 2.0)


def test_switched_power_by_hand():
    # 100 fF x (1.2 V)^2 x 2.44 GHz
    assert equations.switched_power(100e-15, 1.2, LO) == pytest.approx(351.36e-6, rel=1e-9)


def test_branch_resistance_gates_and_capacitors_by_hand(typical):
    sizing = MixerSizing(length_um=0.13, finger_width_um=1.2, first_fingers=6, second_fingers=4,
                         unit_cap_side_um=40.0, shunt_units=1, pair_units=4)
    first = typical.nmos.resistance(7.2, 0.13, 6, 1.2)
    second = typical.nmos.resistance(4.8, 0.13, 4, 1.2)
    assert equations.branch_resistance(typical, sizing) == pytest.approx((first + second) / 2, rel=1e-12)
    assert 110 < equations.branch_resistance(typical, sizing) < 130

    gates = typical.nmos.gate_capacitance(7.2, 0.13, 6) + 2 * typical.nmos.gate_capacitance(4.8, 0.13, 4)
    assert equations.phase_gate_capacitance(typical, sizing) == pytest.approx(gates, rel=1e-12)

    unit = typical.capacitor(40, 40)
    assert unit == pytest.approx((1600 * typical.cap_area_ff_um2 + 160 * typical.cap_perimeter_ff_um) * 1e-15)
    assert equations.node_capacitance(typical, sizing) == pytest.approx(9 * unit, rel=1e-12)
    assert equations.node_capacitance(typical, sizing) == pytest.approx(9 * 1600 * 1.5e-15, rel=0.02)


def test_lo_power_adds_four_phases(typical):
    sizing = MixerSizing(length_um=0.13, finger_width_um=1.2, first_fingers=6, second_fingers=4,
                         unit_cap_side_um=40.0, shunt_units=1, pair_units=4)
    first, second = equations.Stage(0.5, 1.0, 0.13), equations.Stage(2.0, 4.0, 0.13, 2, 4)
    driver = equations.Driver((first, second))
    parts = equations.lo_power(typical, sizing, driver, 10e-15, LO, 1.2, divider_w=0.3e-3)
    # the divider drives the first stage's input and its power holds it
    stages = first.output_capacitance(typical) + second.input_capacitance(typical) + second.output_capacitance(typical)
    assert driver.charged_capacitance(typical) == pytest.approx(stages, rel=1e-12)
    assert equations.Driver(()).charged_capacitance(typical) == 0
    per_phase = equations.phase_gate_capacitance(typical, sizing) + 10e-15 + stages
    assert parts["total"] == pytest.approx(4 * per_phase * 1.44 * LO + 0.3e-3, rel=1e-12)
    assert parts["wiring"] == pytest.approx(4 * 351.36e-6 / 10, rel=1e-9)


def test_taper_grows_by_about_its_fanout(typical):
    driver = equations.taper(typical, 40e-15, 0.5, 2.0, 0.13, 4.0, 1.2)
    inputs = [stage.input_capacitance(typical) for stage in driver.stages] + [40e-15]
    growth = [after / before for before, after in zip(inputs, inputs[1:])]
    assert len(driver.stages) == 2
    assert all(2.5 < step < 6 for step in growth)
    with pytest.raises(EquationError):
        equations.taper(typical, 40e-15, 0.5, 2.0, 0.13, 1.0, 1.2)

import math
from dataclasses import dataclass, field
from typing import Protocol

import numpy as np

from tiaro.devices import CornerDevices
from tiaro.sizing import DividerSizing, MixerSizing

PHASES = 4


class EquationError(ValueError):
    pass


class SourceNetwork(Protocol):
    def impedance(self, frequency: float) -> complex: ...
    def transfer(self, frequency: float) -> complex: ...


@dataclass(frozen=True)
class Resistive:
    source_ohm: float

    def impedance(self, frequency: float) -> complex:
        return complex(self.source_ohm)

    def transfer(self, frequency: float) -> complex:
        return 1 + 0j


@dataclass(frozen=True)
class LSection:
    """Series inductor from the source, shunt capacitor at the mixer."""
    source_ohm: float
    inductance: float
    capacitance: float

    def impedance(self, frequency: float) -> complex:
        omega = 2 * math.pi * frequency
        series = self.source_ohm + 1j * omega * self.inductance
        shunt = 1 / (1j * omega * self.capacitance)
        return series * shunt / (series + shunt)

    def transfer(self, frequency: float) -> complex:
        omega = 2 * math.pi * frequency
        series = self.source_ohm + 1j * omega * self.inductance
        shunt = 1 / (1j * omega * self.capacitance)
        return shunt / (series + shunt)

    def quality(self, frequency: float) -> float:
        return 2 * math.pi * frequency * self.inductance / self.source_ohm

    def input_impedance(self, frequency: float, load: complex) -> complex:
        omega = 2 * math.pi * frequency
        return 1j * omega * self.inductance + 1 / (1j * omega * self.capacitance + 1 / load)

    def s11_db(self, frequency: float, load: complex) -> float:
        antenna = self.input_impedance(frequency, load)
        return 20 * math.log10(abs((antenna - self.source_ohm) / (antenna + self.source_ohm)))


def l_section(source_ohm: float, load: complex, frequency: float, q_max: float = 5.0) -> LSection:
    """The low-pass L-section whose output impedance is the conjugate of load at frequency."""
    if source_ohm <= 0 or frequency <= 0:
        raise EquationError("the source resistance and the frequency must be positive")
    target = 1 / complex(load).conjugate()
    conductance, susceptance = target.real, target.imag
    if conductance <= 0:
        raise EquationError(f"load {load:.4g} ohm has no resistance to match")
    if conductance * source_ohm > 1:
        raise EquationError(f"load {load:.4g} ohm has a parallel resistance under the {source_ohm:g} ohm source, "
                            "which a series-L shunt-C section cannot match")
    reactance = math.sqrt(source_ohm / conductance - source_ohm**2)
    quality = reactance / source_ohm
    if quality > q_max:
        raise EquationError(f"matching {load:.4g} ohm needs a loaded Q of {quality:.2f}, above {q_max:g}")
    shunt = susceptance + reactance / (source_ohm**2 + reactance**2)
    if shunt <= 0:
        raise EquationError(f"load {load:.4g} ohm needs a shunt inductor, not a capacitor")
    omega = 2 * math.pi * frequency
    return LSection(source_ohm, reactance / omega, shunt / omega)


def window_coefficient(order):
    """Fourier coefficient of a switch that conducts over the first quarter of each LO period."""
    return 0.25 * np.sinc(order / 4) * np.exp(-1j * math.pi * order / 4)


def harmonic_orders(highest: int) -> list[int]:
    """The LO harmonics that couple to the first sequence of a four-path mixer: 1, -3, 5, -7, ..."""
    return sorted((order for order in range(-highest, highest + 1) if order % 4 == 1), key=abs)


@dataclass(frozen=True)
class Response:
    baseband: complex
    rf: complex
    input_impedance: complex

    @property
    def gain_db(self) -> float:
        """Differential baseband over the rf pin voltage."""
        return 20 * math.log10(abs(self.baseband) / abs(self.rf))


@dataclass(frozen=True)
class FourPath:
    """Quarter-duty four-path mixer with large baseband capacitors, driven through a source network.

    The switch resistance is in series with the network, because one path conducts at a time.
    The node capacitance is the differential one, cs + 2 cd.
    """
    network: SourceNetwork
    switch_ohm: float
    node_capacitance: float
    lo_hz: float
    harmonics: int = 63

    def __post_init__(self):
        if self.switch_ohm < 0 or self.node_capacitance <= 0 or self.lo_hz <= 0 or self.harmonics < 1:
            raise EquationError("switch resistance, capacitance, LO frequency and harmonics must be positive")

    def _admittance(self, frequency: float) -> complex:
        return 1 / (self.network.impedance(frequency) + self.switch_ohm)

    def conductance(self, offset: complex) -> complex:
        """Charging admittance of one baseband node at an offset from the LO."""
        orders = np.array(harmonic_orders(self.harmonics))
        weights = 4 * np.abs(window_coefficient(orders))**2
        return complex(np.sum(weights * self._admittance(orders * self.lo_hz + offset)))

    def response(self, offset: float) -> Response:
        """Phasors per volt of source EMF at the LO plus offset."""
        frequency = self.lo_hz + offset
        emf = self.network.transfer(frequency)
        admittance = self._admittance(frequency)
        coefficient = window_coefficient(1)
        node = (coefficient.conjugate() * admittance * emf
                / (2j * math.pi * offset * self.node_capacitance + self.conductance(offset)))
        current = admittance * (emf - PHASES * coefficient * node)
        rf = emf - self.network.impedance(frequency) * current
        return Response(2 * node, rf, rf / current)

    def suppression_db(self, wanted: float, blocker: float) -> float:
        return 20 * math.log10(abs(self.response(wanted).baseband) / abs(self.response(blocker).baseband))

    def rate(self, iterations: int = 50) -> complex:
        """Complex decay rate of the baseband nodes, 1/s.

        The root of s C + G(s) = 0, because the network's impedance next to the carrier moves
        within the decay's own bandwidth.
        """
        def residual(rate: complex) -> complex:
            return self.conductance(-rate / (2j * math.pi)) - rate * self.node_capacitance

        rate = self.conductance(0.0) / self.node_capacitance
        previous, previous_residual = 0.9 * rate, residual(0.9 * rate)
        for _ in range(iterations):
            current = residual(rate)
            if abs(current) < 1e-12 * abs(rate * self.node_capacitance):
                return rate
            previous, previous_residual, rate = rate, current, rate - current * (rate - previous) / (
                current - previous_residual)
        raise EquationError("the baseband decay rate did not converge")

    def pole_hz(self) -> float:
        return self.rate().real / (2 * math.pi)

    def time_constant(self) -> float:
        return 1 / self.rate().real


def match(model: FourPath, source_ohm: float, frequency: float, q_max: float = 5.0,
          iterations: int = 60, tolerance: float = 1e-6) -> tuple[LSection, complex]:
    """Fixed point of the L-section and the mixer input impedance that it causes."""
    offset = frequency - model.lo_hz
    network = None
    impedance = FourPath(Resistive(source_ohm), model.switch_ohm, model.node_capacitance,
                         model.lo_hz, model.harmonics).response(offset).input_impedance
    for _ in range(iterations):
        network = l_section(source_ohm, impedance, frequency, q_max)
        following = FourPath(network, model.switch_ohm, model.node_capacitance,
                             model.lo_hz, model.harmonics).response(offset).input_impedance
        if abs(following - impedance) <= tolerance * abs(impedance):
            return network, following
        impedance = 0.5 * (impedance + following)
    raise EquationError(f"the match did not settle in {iterations} steps")


# switches

def first_width(sizing: MixerSizing) -> float:
    return sizing.finger_width_um * sizing.first_fingers


def second_width(sizing: MixerSizing) -> float:
    return sizing.finger_width_um * sizing.second_fingers


def branch_resistance(devices: CornerDevices, sizing: MixerSizing, vgs: float | None = None) -> float:
    """One branch is an rf-side and an output-side switch in series, in each of two halves in parallel."""
    vgs = devices.vdd if vgs is None else vgs
    first = devices.nmos.resistance(first_width(sizing), sizing.length_um, sizing.first_fingers, vgs)
    second = devices.nmos.resistance(second_width(sizing), sizing.length_um, sizing.second_fingers, vgs)
    return (first + second) / 2


def phase_gate_capacitance(devices: CornerDevices, sizing: MixerSizing) -> float:
    """Every LO phase drives one rf-side and two output-side switch gates."""
    first = devices.nmos.gate_capacitance(first_width(sizing), sizing.length_um, sizing.first_fingers)
    second = devices.nmos.gate_capacitance(second_width(sizing), sizing.length_um, sizing.second_fingers)
    return first + 2 * second


def node_capacitance(devices: CornerDevices, sizing: MixerSizing) -> float:
    unit = devices.capacitor(sizing.unit_cap_side_um, sizing.unit_cap_side_um)
    return unit * (sizing.shunt_units + 2 * sizing.pair_units)


# LO drivers and power

@dataclass(frozen=True)
class Stage:
    nmos_um: float
    pmos_um: float
    length_um: float
    fingers_n: int = 1
    fingers_p: int = 1

    def input_capacitance(self, devices: CornerDevices) -> float:
        return (devices.nmos.gate_capacitance(self.nmos_um, self.length_um, self.fingers_n)
                + devices.pmos.gate_capacitance(self.pmos_um, self.length_um, self.fingers_p))

    def output_capacitance(self, devices: CornerDevices) -> float:
        return (devices.nmos.drain_capacitance(self.nmos_um, self.length_um, self.fingers_n)
                + devices.pmos.drain_capacitance(self.pmos_um, self.length_um, self.fingers_p))


@dataclass(frozen=True)
class Driver:
    """Inverter chain of one LO phase, first stage first."""
    stages: tuple[Stage, ...] = field(default_factory=tuple)

    def own_capacitance(self, devices: CornerDevices) -> float:
        """Every stage's input and output, all charged from vdd once per cycle."""
        return sum(stage.input_capacitance(devices) + stage.output_capacitance(devices) for stage in self.stages)

    def charged_capacitance(self, devices: CornerDevices) -> float:
        """What the chain's own stages charge: every output and every input but the first, which the stage ahead
        of the chain drives."""
        if not self.stages:
            return 0.0
        return self.own_capacitance(devices) - self.stages[0].input_capacitance(devices)


def taper(devices: CornerDevices, load: float, first_nmos_um: float, p_ratio: float, length_um: float,
          fanout: float, finger_um: float) -> Driver:
    """Inverters growing by fanout from first_nmos_um until the last drives load at about that fanout."""
    if fanout <= 1 or first_nmos_um <= 0 or p_ratio <= 0 or finger_um <= 0:
        raise EquationError("fanout above 1 and positive sizes are needed for a taper")
    unit = Stage(first_nmos_um, first_nmos_um * p_ratio, length_um,
                 _fingers(first_nmos_um, finger_um), _fingers(first_nmos_um * p_ratio, finger_um))
    count = max(1, math.ceil(math.log(load / unit.input_capacitance(devices)) / math.log(fanout) - 0.5))
    grow = (load / unit.input_capacitance(devices)) ** (1 / count)
    stages = []
    for index in range(count):
        nmos = first_nmos_um * grow**index
        stages.append(Stage(round(nmos, 2), round(nmos * p_ratio, 2), length_um,
                            _fingers(nmos, finger_um), _fingers(nmos * p_ratio, finger_um)))
    return Driver(tuple(stages))


def _fingers(width: float, finger_um: float) -> int:
    return max(1, round(width / finger_um))


def switched_power(capacitance: float, vdd: float, frequency: float) -> float:
    """Power drawn from vdd to charge capacitance once per cycle."""
    return capacitance * vdd**2 * frequency


def lo_power(devices: CornerDevices, sizing: MixerSizing, driver: Driver, wire_per_phase: float,
             lo_hz: float, vdd: float | None = None, divider_w: float = 0.0) -> dict[str, float]:
    """LO path power split by load, in W. The drivers' first inputs are left to the divider, which drives them
    and whose power divider_w holds."""
    vdd = devices.vdd if vdd is None else vdd
    parts = {
        "switch_gates": PHASES * switched_power(phase_gate_capacitance(devices, sizing), vdd, lo_hz),
        "wiring": PHASES * switched_power(wire_per_phase, vdd, lo_hz),
        "drivers": PHASES * switched_power(driver.charged_capacitance(devices), vdd, lo_hz),
        "divider": divider_w,
    }
    parts["total"] = sum(parts.values())
    return parts


# the divider's reference

REFERENCE_SLOPE_VGS = (0.6, 0.9)


def pmos_beta(devices: CornerDevices, width: float, length: float, fingers: int = 1) -> float:
    """mu Cox W / L of a PMOS in A/V^2, from the slope of its on-conductance between the two gate voltages
    of REFERENCE_SLOPE_VGS, where the square law's conductance is beta (Vgs - Vt)."""
    low, high = REFERENCE_SLOPE_VGS
    conductance = [1 / devices.pmos.resistance(width, length, fingers, vgs) for vgs in (low, high)]
    return (conductance[1] - conductance[0]) / (high - low)


def triode_resistance(devices: CornerDevices, width: float, length: float, vgs: float) -> float:
    """A one-finger PMOS in deep triode; past the characterised lengths it is scaled with length from the
    longest one, as a channel resistance is."""
    longest = float(devices.pmos.lengths[-1])
    if length <= longest:
        return devices.pmos.resistance(width, length, 1, vgs)
    return devices.pmos.resistance(width, longest, 1, vgs) * length / longest


def reference_current(devices: CornerDevices, sizing: DividerSizing) -> float:
    """Current of the beta multiplier, I = 2 (1 - 1/sqrt(K))^2 / (beta R^2), with beta that of the diode
    PMOS, K the ratio of the source-degenerated PMOS to it and R the resistor PMOS at its gate voltage,
    vdd, in A."""
    beta = pmos_beta(devices, sizing.reference_pmos_um, sizing.reference_length_um)
    resistance = triode_resistance(devices, sizing.reference_resistor_um, sizing.reference_resistor_length_um,
                                   devices.vdd)
    ratio = sizing.reference_ratio
    if beta <= 0 or ratio <= 1:
        raise EquationError(f"reference: beta {beta:g} A/V^2 and ratio {ratio:g} give no current")
    return 2 * (1 - 1 / math.sqrt(ratio)) ** 2 / (beta * resistance**2)

"""Error and noise model of the macro: the R-2R ladder by nodal analysis, then the buffer."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import PchipInterpolator

from wesel.linearity import CODES, FIRST_CODE, LAST_CODE, linearity

BITS = 8
BOLTZMANN = 1.380649e-23


@dataclass
class Ladder:
    """Resistances in ohm. Index k of a leg list is bit k, and index 8 is the terminating leg.

    leak_high is the current in ampere that an open VREFH switch lets into its leg, and leak_low the
    current that an open VREFL switch draws out of it, both at the node between the leg's lower unit
    and its switches.
    """

    upper: list
    lower: list
    arms: list
    switch_high: list
    switch_low: list
    vref: float = 1.2
    source_high: float = 2.0
    source_low: float = 2.0
    leak_high: float = 0.0
    leak_low: float = 0.0

    def units(self):
        return np.array(list(self.upper) + list(self.lower) + list(self.arms))

    def scaled_mismatch(self, factor):
        """The same ladder with every unit's departure from the mean unit scaled by factor."""
        mean = self.units().mean()

        def scale(values):
            return [mean + factor * (value - mean) for value in values]

        return replace(self, upper=scale(self.upper), lower=scale(self.lower), arms=scale(self.arms))


@dataclass
class Buffer:
    """Measured DC transfer, V(OUT) - V(lad) against V(lad), in volts."""

    inputs: np.ndarray
    errors: np.ndarray

    def output(self, v_lad):
        inputs, index = np.unique(self.inputs, return_index=True)
        if len(inputs) < 2:
            return v_lad + self.errors[index[0]]
        error = PchipInterpolator(inputs, self.errors[index], extrapolate=True)
        return v_lad + error(v_lad)


@dataclass
class Prediction:
    out: np.ndarray
    lad: np.ndarray
    inl_lsb: float
    dnl_lsb: float
    offset_lsb: float
    gain_error_lsb: float
    inl: dict
    dnl: dict


# node numbering: n0 to n7 (n7 is lad), then VREFH and VREFL
HIGH = BITS
LOW = BITS + 1
NODES = BITS + 2


def nodal_matrix(ladder, code):
    """Conductance matrix and source vector of the ladder at one code."""
    conductance = np.zeros((NODES, NODES))
    current = np.zeros(NODES)

    def join(a, b, resistance):
        g = 1.0 / resistance
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    def leg(node, units, rail, switch, leak, source):
        """A leg of two units and its closed switch, with a current leak into the node between them,
        drawn from the open switch's rail, folded into the leg's ends."""
        join(node, rail, units + switch)
        current[node] += leak * switch / (units + switch)
        current[rail] += leak * units / (units + switch)
        current[source] -= leak

    # bit legs, two units and the closed switch
    for bit in range(BITS):
        units = ladder.upper[bit] + ladder.lower[bit]
        if code >> bit & 1:
            leg(bit, units, HIGH, ladder.switch_high[bit], -ladder.leak_low, LOW)
        else:
            leg(bit, units, LOW, ladder.switch_low[bit], ladder.leak_high, HIGH)

    # terminating leg, whose VREFH switch never closes, and arms
    leg(0, ladder.upper[BITS] + ladder.lower[BITS], LOW, ladder.switch_low[BITS], ladder.leak_high, HIGH)
    for arm in range(BITS - 1):
        join(arm + 1, arm, ladder.arms[arm])

    # reference source and the ground return
    conductance[HIGH, HIGH] += 1.0 / ladder.source_high
    current[HIGH] += ladder.vref / ladder.source_high
    conductance[LOW, LOW] += 1.0 / ladder.source_low
    return conductance, current


def ladder_output(ladder, codes=range(CODES)):
    """V(lad) at each code."""
    outputs = []
    for code in codes:
        conductance, current = nodal_matrix(ladder, code)
        outputs.append(np.linalg.solve(conductance, current)[BITS - 1])
    return np.array(outputs)


def output_resistance(ladder, code):
    """Resistance seen into lad, from a unit current with the reference held."""
    conductance, _ = nodal_matrix(ladder, code)
    probe = np.zeros(NODES)
    probe[BITS - 1] = 1.0
    return np.linalg.solve(conductance, probe)[BITS - 1]


def thermal_density(resistance, temperature_c):
    """4kTR, in V^2/Hz."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def thermal_noise_vrms(resistance, temperature_c, low_hz, high_hz):
    return math.sqrt(thermal_density(resistance, temperature_c) * (high_hz - low_hz))


def prediction(lad, buffer, vref, bits=BITS):
    """OUT from V(lad) at every code through the buffer, with its endpoint-fit figures."""
    out = buffer.output(lad) if buffer is not None else lad
    result = linearity(dict(enumerate(out)), vref, bits=bits)
    return Prediction(out=out, lad=lad, inl_lsb=result.inl_lsb, dnl_lsb=result.dnl_lsb,
                      offset_lsb=result.offset_lsb, gain_error_lsb=result.gain_error_lsb,
                      inl=result.inl, dnl=result.dnl)


def predict(ladder, buffer=None):
    """OUT at every code, with the endpoint-fit figures over codes 3 to 252."""
    return prediction(ladder_output(ladder), buffer, ladder.vref)


def code_by_code_error(model_inl, transistor_inl, first=FIRST_CODE, last=LAST_CODE):
    """Largest difference between two INL curves over the fitted codes, in LSB."""
    return max(abs(model_inl[code] - transistor_inl[code]) for code in range(first, last + 1))


def from_record(data):
    """Ladder, buffer and transistor transfer from a model bench's model.json."""
    ladder = Ladder(**data["ladder"])
    buffer = Buffer(inputs=np.array(data["buffer"]["inputs"]), errors=np.array(data["buffer"]["errors"]))
    return ladder, buffer, dict(enumerate(data["transistor_out"]))

"""Model of Wesel10's segmented ladder: seven thermometer legs and a 7-bit R-2R section on lad."""

from dataclasses import dataclass, replace

import numpy as np

from wesel.linearity import WIDTHS
from wesel.model import prediction

BITS = 10
SECTION_BITS = 7
LEGS = 7
CODES, FIRST_CODE, LAST_CODE = WIDTHS[BITS]

# decoder turn-on order of the leg positions, alternating about the row's centre
ORDER = (3, 4, 2, 5, 1, 6, 0)

# node numbering: n0 to n6 of the section, lad, then VREFH and VREFL
LAD = SECTION_BITS
HIGH = LAD + 1
LOW = LAD + 2
NODES = LAD + 3


@dataclass
class Ladder10:
    """Resistances in ohm.

    Section lists are indexed by bit k = 0..6, with index 7 the terminating leg. arms[k] joins section
    node k to node k + 1, so arms[6] is the series unit from the section's top node to lad. Thermometer
    lists are indexed by the leg's position K = 0..6 along the row. The leaks are those of model.Ladder.
    """

    upper: list
    lower: list
    arms: list
    switch_high: list
    switch_low: list
    thermometer_upper: list
    thermometer_lower: list
    thermometer_switch_high: list
    thermometer_switch_low: list
    vref: float = 1.2
    source_high: float = 2.0
    source_low: float = 2.0
    leak_high: float = 0.0
    leak_low: float = 0.0

    def units(self):
        return np.array(list(self.upper) + list(self.lower) + list(self.arms)
                        + list(self.thermometer_upper) + list(self.thermometer_lower))

    def with_units(self, units):
        """The same ladder with its 37 units replaced, in the order that units() gives them."""
        units = list(units)
        sizes = (SECTION_BITS + 1, SECTION_BITS + 1, SECTION_BITS, LEGS, LEGS)
        parts = []
        for size in sizes:
            parts.append(units[:size])
            units = units[size:]
        if units or len(parts[-1]) != LEGS:
            raise ValueError(f"a segmented ladder has {sum(sizes)} units")
        return replace(self, upper=parts[0], lower=parts[1], arms=parts[2],
                       thermometer_upper=parts[3], thermometer_lower=parts[4])


def uniform(unit, switch_high=0.0, switch_low=0.0, **reference):
    """A ladder of equal units and equal switches."""
    return Ladder10(
        upper=[unit] * (SECTION_BITS + 1), lower=[unit] * (SECTION_BITS + 1), arms=[unit] * SECTION_BITS,
        switch_high=[switch_high] * (SECTION_BITS + 1), switch_low=[switch_low] * (SECTION_BITS + 1),
        thermometer_upper=[unit] * LEGS, thermometer_lower=[unit] * LEGS,
        thermometer_switch_high=[switch_high] * LEGS, thermometer_switch_low=[switch_low] * LEGS,
        **reference)


def thermometer(codes, order=ORDER):
    """Whether the leg at each position is on VREFH, one row a code."""
    rank = np.empty(LEGS, dtype=int)
    rank[list(order)] = np.arange(LEGS)
    return (np.asarray(codes)[:, None] >> SECTION_BITS) > rank[None, :]


def nodal_system(ladder, codes, order=ORDER):
    """Conductance matrices and source vectors of the ladder, stacked one a code."""
    codes = np.asarray(codes)
    conductance = np.zeros((len(codes), NODES, NODES))
    current = np.zeros((len(codes), NODES))

    def join(a, b, resistance, closed=1.0):
        g = closed / resistance
        conductance[:, a, a] += g
        conductance[:, b, b] += g
        conductance[:, a, b] -= g
        conductance[:, b, a] -= g

    def leg(node, units, on_high, switch_high, switch_low):
        """Two units to a switch pair, each closed switch with the open one's leak folded into the
        leg's ends as in model.nodal_matrix."""
        for closed, rail, switch, leak, source in (
                (on_high, HIGH, switch_high, -ladder.leak_low, LOW),
                (1.0 - on_high, LOW, switch_low, ladder.leak_high, HIGH)):
            join(node, rail, units + switch, closed)
            current[:, node] += closed * leak * switch / (units + switch)
            current[:, rail] += closed * leak * units / (units + switch)
            current[:, source] -= closed * leak

    # thermometer legs on lad
    legs_on = thermometer(codes, order).astype(float)
    for position in range(LEGS):
        leg(LAD, ladder.thermometer_upper[position] + ladder.thermometer_lower[position],
            legs_on[:, position], ladder.thermometer_switch_high[position],
            ladder.thermometer_switch_low[position])

    # section bit legs, terminating leg and arms
    for bit in range(SECTION_BITS):
        leg(bit, ladder.upper[bit] + ladder.lower[bit], (codes >> bit & 1).astype(float),
            ladder.switch_high[bit], ladder.switch_low[bit])
    leg(0, ladder.upper[SECTION_BITS] + ladder.lower[SECTION_BITS], np.zeros(len(codes)),
        ladder.switch_high[SECTION_BITS], ladder.switch_low[SECTION_BITS])
    for arm in range(SECTION_BITS):
        join(arm, arm + 1, ladder.arms[arm])

    # reference source and the ground return
    conductance[:, HIGH, HIGH] += 1.0 / ladder.source_high
    current[:, HIGH] += ladder.vref / ladder.source_high
    conductance[:, LOW, LOW] += 1.0 / ladder.source_low
    return conductance, current


def node_voltages(ladder, codes=range(CODES), order=ORDER):
    conductance, current = nodal_system(ladder, codes, order)
    return np.linalg.solve(conductance, current[..., None])[..., 0]


def ladder_output(ladder, codes=range(CODES), order=ORDER):
    """V(lad) at each code."""
    return node_voltages(ladder, codes, order)[:, LAD]


def reference_current(ladder, codes=range(CODES), order=ORDER):
    """Current out of the VREFH source at each code."""
    return (ladder.vref - node_voltages(ladder, codes, order)[:, HIGH]) / ladder.source_high


def output_resistance(ladder, code, order=ORDER):
    """Resistance seen into lad, from a unit current with the reference held."""
    conductance, _ = nodal_system(ladder, [code], order)
    probe = np.zeros(NODES)
    probe[LAD] = 1.0
    return np.linalg.solve(conductance[0], probe)[LAD]


def predict(ladder, buffer=None, order=ORDER):
    """OUT at every code, with the endpoint-fit figures over codes 12 to 1008."""
    return prediction(ladder_output(ladder, order=order), buffer, ladder.vref, BITS)


def from_wesel(ladder, units=None):
    """A segmented ladder with the switches, leaks and reference of one of Wesel's, its units the
    given 37 or else all at the mean of Wesel's."""
    mean_unit = float(ladder.units().mean())
    segmented = uniform(mean_unit, float(np.mean(ladder.switch_high)), float(np.mean(ladder.switch_low)),
                        vref=ladder.vref, source_high=ladder.source_high, source_low=ladder.source_low,
                        leak_high=ladder.leak_high, leak_low=ladder.leak_low)
    return segmented if units is None else segmented.with_units(units)

from dataclasses import replace

import numpy as np
import pytest

from wesel.model10 import (CODES, ORDER, ladder_output, output_resistance, predict,
                           reference_current, thermometer, uniform)

UNIT = 9000.0
UNIT10 = 8900.0
VREF = 1.2
STIFF = {"source_high": 1e-9, "source_low": 1e-9}


def branches(code):
    """Thevenin voltages of the eight 2R branches on lad, in volts: the thermometer legs by position,
    then the section, which is R behind D/128 of VREFH at its top node and one more unit in series."""
    legs_on = ORDER[:code >> 7]
    return [VREF if position in legs_on else 0.0 for position in range(7)] + [(code & 127) / 128 * VREF]


def test_counts():
    ladder = uniform(UNIT)
    assert ladder.units().size == 37
    assert len(ladder.switch_high) + len(ladder.thermometer_switch_high) == 15
    assert ladder.with_units(ladder.units()) == ladder
    with pytest.raises(ValueError):
        ladder.with_units(list(ladder.units()) + [UNIT])


@pytest.mark.parametrize("legs, positions", [
    (0, []), (1, [3]), (2, [3, 4]), (3, [2, 3, 4]), (4, [2, 3, 4, 5]), (5, [1, 2, 3, 4, 5]),
    (6, [1, 2, 3, 4, 5, 6]), (7, [0, 1, 2, 3, 4, 5, 6]),
])
def test_decoder_order(legs, positions):
    on = thermometer(np.array([128 * legs, 128 * legs + 127]))
    assert [list(np.flatnonzero(row)) for row in on] == [positions, positions]


@pytest.mark.parametrize("code", [0, 1, 127, 128, 129, 512, 1023])
def test_ideal_transfer(code):
    # eight equal branches, so lad is the mean of their voltages
    hand = sum(branches(code)) / 8
    assert hand == pytest.approx(code / 1024 * VREF, abs=1e-15)
    assert ladder_output(uniform(UNIT, **STIFF), [code])[0] == pytest.approx(hand, abs=1e-12)
    assert output_resistance(uniform(UNIT, **STIFF), code) == pytest.approx(2 * UNIT / 8, rel=1e-9)


@pytest.mark.parametrize("position", [3, 5, 0])
@pytest.mark.parametrize("error", [1e-3, -1e-3])
def test_one_leg_error_moves_its_carry(position, error):
    upper = [UNIT] * 7
    lower = [UNIT] * 7
    upper[position] *= 1 + error
    lower[position] *= 1 + error
    ladder = replace(uniform(UNIT, **STIFF), thermometer_upper=upper, thermometer_lower=lower)
    carry = 128 * (ORDER.index(position) + 1)

    # lad is the conductance-weighted mean of the branch voltages, with weight g = 1/(1 + e) on the
    # leg in error and 1 on the other seven. The leg turns on at the carry while the section falls
    # from 127/128 of VREFH to zero, so the step is (g - 127/128) VREFH / (7 + g). The fit runs
    # through code 12 (T = 0, D = 12) and code 1008 (every leg on, D = 112).
    weights = [1.0] * 8
    weights[position] = 1 / (1 + error)

    def hand(code):
        return sum(w * v for w, v in zip(weights, branches(code))) / sum(weights)

    step = (weights[position] - 127 / 128) * VREF / (7 + weights[position])
    assert hand(carry) - hand(carry - 1) == pytest.approx(step, rel=1e-12)
    fitted = (hand(1008) - hand(12)) / 996
    dnl = step / fitted - 1

    result = predict(ladder)
    assert result.dnl[carry - 1] == pytest.approx(dnl, rel=1e-6)

    # to first order the step is short by VREFH e/8, which is 128 e of the 10-bit LSB
    assert dnl == pytest.approx(-128 * error, rel=0.03)


def gradient(slope):
    """Every unit of the leg at position K scaled by 1 + slope (K - 3), the section at the centre."""
    scaled = [UNIT * (1 + slope * (position - 3)) for position in range(7)]
    return replace(uniform(UNIT, **STIFF), thermometer_upper=scaled, thermometer_lower=scaled)


def test_gradient_inl_stays_within_one_leg():
    # An end leg is 3 slopes off, which is one leg's error of 128 * 3 * slope LSB. The legs' errors
    # summed in the decoder's order reach 0, 1, 0, 2, 0, 3 and 0 slopes, and from left to right 3, 5,
    # 6, 6, 5, 3 and 0.
    slope = 1e-3 / 3
    one_leg = 128 * 3 * slope
    alternating = predict(gradient(slope)).inl_lsb
    left_to_right = predict(gradient(slope), order=tuple(range(7))).inl_lsb
    assert alternating <= 1.05 * one_leg
    assert left_to_right == pytest.approx(2 * one_leg, rel=0.05)
    assert left_to_right > 1.8 * alternating


def test_switch_resistance_at_a_thermometer_carry():
    switch = 6.0
    result = predict(uniform(UNIT10, switch, switch, **STIFF))
    assert result.dnl[511] < 0
    assert abs(result.dnl[511]) == pytest.approx(256 / 3 * switch / (2 * UNIT10), rel=0.05)


def hand_reference_current(code, unit, source):
    legs, section = code >> 7, code & 127
    lad = (legs + section / 128) / 8 * VREF
    current = legs * (VREF - lad) / (2 * unit)

    # Looking down from section node k, bits 0 to k are one unit behind (D mod 2^(k+1)) / 2^(k+1) of
    # VREFH. The top node is one unit from that and one unit from lad, so it sits halfway between,
    # and each node below sits halfway between its own share and the node above.
    node = (section / 128 * VREF + lad) / 2
    for bit in range(6, -1, -1):
        if section >> bit & 1:
            current += (VREF - node) / (2 * unit)
        below = (section % (1 << bit)) / (1 << bit) * VREF
        node = (below + node) / 2

    # the ladder is one resistance between the rails at a given code, in series with both sources
    if current == 0:
        return 0.0
    return VREF / (VREF / current + 2 * source)


def test_peak_reference_current():
    hand = np.array([hand_reference_current(code, UNIT10, 2.0) for code in range(CODES)])
    assert hand.argmax() == 469
    assert hand.max() == pytest.approx(236e-6, rel=0.03)

    model = reference_current(uniform(UNIT10))
    assert model.argmax() == pytest.approx(hand.argmax(), rel=0.03)
    assert model.max() == pytest.approx(hand.max(), rel=0.03)
    assert model == pytest.approx(hand, rel=1e-9, abs=1e-15)


def test_reference_sources_bow_the_transfer():
    stiff = predict(uniform(UNIT10, **STIFF))
    soft = predict(uniform(UNIT10))
    assert stiff.inl_lsb == pytest.approx(0, abs=1e-9)
    assert soft.inl_lsb == pytest.approx(0.16, rel=0.1)


def test_open_switch_leak_at_code_0():
    # Every leg is on VREFL through r and its open VREFH switch lets i into the switch node. With every
    # node at i r, each closed switch carries exactly its own leg's leak and no unit carries current,
    # so lad sits at i r.
    leak, switch = 1e-6, 10.0
    ladder = uniform(UNIT, switch, switch, leak_high=leak, **STIFF)
    assert ladder_output(ladder, [0])[0] == pytest.approx(leak * switch, rel=1e-6)

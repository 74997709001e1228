import json
import math
from pathlib import Path

import numpy as np
import pytest

from wesel.linearity import RecordError, linearity
from wesel.model import (Buffer, Ladder, code_by_code_error, from_record, ladder_output,
                         output_resistance, predict, thermal_noise_vrms)

UNIT = 9000.0
VREF = 1.2
LSB = VREF / 256
AGREEMENT_LSB = 0.01
CASES = Path(__file__).parent / "cases"


def ladder(upper=None, switch=0.0, switch_low=None, source=1e-9):
    upper = upper or [UNIT] * 9
    low = switch if switch_low is None else switch_low
    return Ladder(upper, [UNIT] * 9, [UNIT] * 7, [switch] * 9, [low] * 9, VREF, source, source)


def test_ideal_ladder_is_code_over_256():
    lad = ladder_output(ladder())
    assert lad == pytest.approx(np.arange(256) * LSB, abs=1e-12)
    assert output_resistance(ladder(), 128) == pytest.approx(UNIT, rel=1e-9)


@pytest.mark.parametrize("switch", [10.0, 40.0])
def test_switch_resistance_mid_scale_dnl(switch):
    result = predict(ladder(switch=switch))
    lsb = (result.out[252] - result.out[3]) / 249
    dnl = (result.out[128] - result.out[127]) / lsb - 1
    assert dnl < 0
    assert abs(dnl) == pytest.approx(256 / 3 * switch / (2 * UNIT), rel=0.05)


@pytest.mark.parametrize("extra", [90.0, -90.0])
def test_msb_unit_off_gives_known_step(extra):
    upper = [UNIT] * 9
    upper[7] += extra
    lad = ladder_output(ladder(upper), [127, 128])

    # the rest of the ladder is 2R behind its own share of VREF, the MSB leg is 2R + extra
    msb, rest = 2 * UNIT + extra, 2 * UNIT
    at_127 = VREF * 127 / 128 / rest / (1 / msb + 1 / rest)
    at_128 = VREF / msb / (1 / msb + 1 / rest)
    assert lad[1] - lad[0] == pytest.approx(at_128 - at_127, rel=1e-9)
    assert (lad[1] - lad[0] > LSB) == (extra < 0)


def test_reference_source_lowers_full_scale():
    # At code 255 every bit leg sits on VREFH and only the terminating leg returns to VREFL. Folded
    # from the top, leg 7 and arm 6 make 3R, each node below adds its 2R leg in parallel and the next
    # arm in series, and node 0 ends with the 2R terminating leg in series. That leaves 3R * 65536/65535
    # between the rails (27.0004 kohm for R = 9 kohm, switches ideal). VREFH sags and VREFL lifts by
    # 2 ohm times the current, and lad follows them by 255/256 and 1/256, so it drops by
    # 2 * 254/256 * 44.44 uA.
    between_rails = 3 * UNIT * 65536 / 65535
    current = VREF / (between_rails + 2 * 2.0)
    drop = 2.0 * current * 254 / 256
    assert drop == pytest.approx(88.2e-6, rel=1e-3)

    stiff = ladder_output(ladder(source=1e-9), [255])[0]
    soft = ladder_output(ladder(source=2.0), [255])[0]

    # The return on VREFL is worth only 0.4% of the drop at this code, so the check is held to 0.1%
    # to see it left out.
    assert stiff - soft == pytest.approx(drop, rel=1e-3)


def test_buffer_offset_moves_offset_only():
    flat = Buffer(inputs=np.array([0.0, 1.2]), errors=np.array([1e-3, 1e-3]))
    with_buffer = predict(ladder(switch=5.0), flat)
    alone = predict(ladder(switch=5.0))
    assert with_buffer.inl_lsb == pytest.approx(alone.inl_lsb, abs=1e-9)
    assert with_buffer.offset_lsb - alone.offset_lsb == pytest.approx(1e-3 / LSB, rel=1e-6)


def test_buffer_bend_near_code_3_shows_in_inl():
    # OUT reads 1 mV high up to code 3 and exactly from code 4, so the line through codes 3 and 252,
    # one step of which is 1/249 of a millivolt short, passes code 4 that much less a millivolt high
    bend = Buffer(inputs=np.array([0.0, 0.0145, 0.0185, 1.2]), errors=np.array([1e-3, 1e-3, 0.0, 0.0]))
    result = predict(ladder(), bend)
    assert result.inl[3] == pytest.approx(0.0, abs=1e-9)
    fitted = LSB - 1e-3 / 249
    assert result.inl[4] == pytest.approx(-1e-3 * (1 - 1 / 249) / fitted, rel=1e-6)
    assert result.inl_lsb == pytest.approx(abs(result.inl[4]), rel=1e-9)


def test_thermal_noise_of_9k_over_1mhz():
    assert thermal_noise_vrms(UNIT, 27, 1, 1e6) == pytest.approx(12.2e-6, rel=0.01)


def test_code_by_code_error_picks_the_worst_in_either_order():
    first = {code: 0.0 for code in range(256)}
    second = dict(first)
    second[50], second[200] = 0.1, -0.3
    assert code_by_code_error(first, second) == pytest.approx(0.3)
    assert code_by_code_error(second, first) == pytest.approx(0.3)


def test_missing_code_is_an_error():
    records = {code: code * LSB for code in range(256)}
    del records[100]
    with pytest.raises(RecordError):
        linearity(records, VREF)


@pytest.fixture(scope="module")
def recorded():
    data = json.loads((CASES / "model_tt_sample_1.json").read_text())
    ladder_run, buffer, out = from_record(data)
    return ladder_run, buffer, linearity(out, VREF).inl


def test_recorded_sample_agrees(recorded):
    ladder_run, buffer, transistor = recorded
    model = predict(ladder_run, buffer)
    assert code_by_code_error(model.inl, transistor) < AGREEMENT_LSB


@pytest.mark.parametrize("factor", [0.0, 2.0])
def test_recorded_sample_with_mismatch_zeroed_or_doubled_fails(recorded, factor):
    ladder_run, buffer, transistor = recorded
    model = predict(ladder_run.scaled_mismatch(factor), buffer)
    assert code_by_code_error(model.inl, transistor) > AGREEMENT_LSB


def test_recorded_units_spread_like_the_kit(recorded):
    ladder_run, _, _ = recorded
    units = ladder_run.units()
    assert 0.0003 < units.std(ddof=1) / units.mean() < 0.003
    assert not math.isnan(sum(ladder_run.switch_high + ladder_run.switch_low))


def test_yield_spread_is_pooled_about_each_sample_mean():
    from wesel.ladder_yield import unit_spread

    generator = np.random.default_rng(3)
    ladders = []
    for shift in (0.0, 500.0):
        units = UNIT + shift + 9.0 * generator.standard_normal(25)
        ladders.append(Ladder(list(units[:9]), list(units[9:18]), list(units[18:]), [5.0] * 9, [5.0] * 9))
    assert unit_spread(ladders) == pytest.approx(0.001, rel=0.25)


def test_yield_without_runs_is_an_error(tmp_path):
    from wesel.ladder_yield import main

    assert main([str(tmp_path)]) == 1

import json
import math
from pathlib import Path

import numpy as np
import pytest

from wesel import model10
from wesel.ladder_yield import draw_segmented, main, segmented_spread, spread_yield
from wesel.model import from_record

CASES = Path(__file__).parent / "cases"
DRAWS = 200
SPREAD_DRAWS = 100

# ladder mismatch and switches, then with the reference sources as well
DNL_BUDGET = 0.30 + 0.05
INL_BUDGET = 0.30 + 0.08 + 0.16
THERMOMETER_DNL_SIGMA = 0.07


@pytest.fixture(scope="module")
def case():
    spread = json.loads((CASES / "yield10_pooled_spread.json").read_text())
    ladder, buffer, _ = from_record(json.loads((CASES / spread["ladder"]).read_text()))
    return spread["unit_sigma"], ladder, buffer


def test_segmented_unit_has_half_the_variance(case):
    sigma, _, _ = case
    assert segmented_spread(sigma) == pytest.approx(0.00087 / math.sqrt(2), rel=1e-12)


def test_yield_of_drawn_segmented_ladders(case):
    sigma, ladder, _ = case
    result = spread_yield(ladder, [], segmented_spread(sigma), DRAWS, np.random.default_rng(1), bits=10)
    assert result["unit_sigma_pct"] == pytest.approx(0.0615, abs=1e-4)
    assert result["dnl_worst"] <= DNL_BUDGET
    assert result["inl_worst"] <= INL_BUDGET
    assert result["yield"] == 1.0


@pytest.mark.parametrize("sigma_scale, agrees", [(1 / math.sqrt(2), True), (1.0, False)])
def test_thermometer_step_dnl_spread(case, sigma_scale, agrees):
    # only the scaled spread gives the budget's one sigma at the seven thermometer carries
    sigma, _, _ = case
    ideal = model10.uniform(8900.0, source_high=1e-9, source_low=1e-9)
    generator = np.random.default_rng(1)
    steps = []
    for _ in range(SPREAD_DRAWS):
        result = model10.predict(draw_segmented(ideal, sigma * sigma_scale, generator))
        steps.extend(result.dnl[128 * legs - 1] for legs in range(1, 8))
    spread = float(np.std(steps))
    assert (spread == pytest.approx(THERMOMETER_DNL_SIGMA, rel=0.1)) == agrees


def test_command_at_ten_bits(tmp_path, capsys):
    data = json.loads((CASES / "model_tt_sample_1.json").read_text())
    data["corner"] = "tt"
    (tmp_path / "tt_1").mkdir()
    (tmp_path / "tt_1" / "model.json").write_text(json.dumps(data))
    assert main([str(tmp_path), "--bits", "10", "--draws", "5"]) == 0
    rows = capsys.readouterr().out.splitlines()
    assert rows[0].startswith("| corner | samples | unit sigma |")
    assert len(rows) == 3 and rows[2].startswith("| tt | 1 |")
    assert rows[2].endswith("| 100.0% |")


def test_ten_bits_without_runs_is_an_error(tmp_path):
    assert main([str(tmp_path), "--bits", "10"]) == 1

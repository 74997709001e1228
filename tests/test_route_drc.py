import json
import subprocess
import sys
from pathlib import Path

import pytest

READER = Path(__file__).parent.parent / "flow" / "route_drc.py"

# trimmed from the route step's metrics of a tt flow run
ROUTE_METRICS = {
    "detailedroute__route__net": 292,
    "detailedroute__route__drc_errors__iter:0": 149,
    "detailedroute__route__drc_errors__iter:3": 0,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__route__wirelength": 5864,
    "detailedroute__antenna__violating__nets": 0,
}


def read(path):
    return subprocess.run([sys.executable, str(READER), str(path)], capture_output=True, text=True)


def write(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    return path


@pytest.mark.parametrize("count", [0, 7])
def test_count_is_read(tmp_path, count):
    metrics = dict(ROUTE_METRICS, detailedroute__route__drc_errors=count)
    result = read(write(tmp_path, json.dumps(metrics, indent=1)))
    assert result.returncode == 0
    assert result.stdout == f"{count}\n"


def test_missing_key_fails(tmp_path):
    metrics = dict(ROUTE_METRICS)
    del metrics["detailedroute__route__drc_errors"]
    result = read(write(tmp_path, json.dumps(metrics)))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no detailedroute__route__drc_errors" in result.stderr


@pytest.mark.parametrize("value", ['"0"', '"N/A"', "1.5", "-1", "null", "true", "[0]"])
def test_garbled_value_fails(tmp_path, value):
    recorded = json.dumps(ROUTE_METRICS)
    text = recorded.replace('"detailedroute__route__drc_errors": 0', f'"detailedroute__route__drc_errors": {value}')
    assert text != recorded
    result = read(write(tmp_path, text))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not a count" in result.stderr


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": 0', "", "[0]"])
def test_garbled_file_fails(tmp_path, text):
    result = read(write(tmp_path, text))
    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = read(tmp_path / "5_2_route.json")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr

"""Prints the detailed router's final violation count from its step's metrics JSON."""

import json
import sys

KEY = "detailedroute__route__drc_errors"


class MetricsError(ValueError):
    pass


def read_count(path, key=KEY):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise MetricsError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise MetricsError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise MetricsError(f"no {key} in {path}")

    # json reads true as a bool, which Python would take for the count 1
    count = metrics[key]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise MetricsError(f"{key} in {path} is {count!r}, not a count")
    return count


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: route_drc.py METRICS_JSON", file=sys.stderr)
        return 2
    try:
        print(read_count(argv[0]))
    except MetricsError as error:
        print(f"route_drc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

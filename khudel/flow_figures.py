import json
import math
import sys


class FlowError(Exception):
    pass


def metric(metrics, key, where):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise FlowError(f"{where} has no number under {key}")
    return value


def load(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def figures(route, report, where=("route metrics", "finish metrics")):
    """route_violations, setup_slack_ns and hold_slack_ns from the flow's metric files.

    The finish stage's worst slacks are OpenSTA's worst over every corner loaded.
    """
    violations = (metric(route, "detailedroute__route__drc_errors", where[0])
                  + metric(route, "detailedroute__antenna__violating__nets", where[0]))
    return {
        "route_violations": violations,
        "setup_slack_ns": metric(report, "finish__timing__setup__ws", where[1]),
        "hold_slack_ns": metric(report, "finish__timing__hold__ws", where[1]),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m khudel.flow_figures 5_2_route.json 6_report.json", file=sys.stderr)
        return 2
    try:
        values = figures(load(argv[0]), load(argv[1]), where=argv)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

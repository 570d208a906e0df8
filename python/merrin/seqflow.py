import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "merrin_seq"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(ValueError):
    pass


def folders(work):
    """The flow's log and report folders under its WORK_HOME."""
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return Path(work) / "logs" / tail, Path(work) / "reports" / tail


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror or error}") from None


def parsed(path, parse, failure):
    """The file at path as parse reads it, with parse's own failure as a ReportError."""
    try:
        return parse(read_text(path))
    except failure as error:
        raise ReportError(f"{path}: {error}") from None


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: no number for {key}")
    return int(value)


def route_counts(log_folder):
    path = log_folder / "5_2_route.json"
    metrics = parsed(path, json.loads, json.JSONDecodeError)
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    routing = metric(metrics, "detailedroute__route__drc_errors", path)
    antenna = max(metric(metrics, "detailedroute__antenna__violating__nets", path),
                  metric(metrics, "detailedroute__antenna__violating__pins", path))
    return routing, antenna


def drc_count(report_folder):
    """Items in KLayout's report database, each weighted by its multiplicity."""
    path = report_folder / "6_drc.lyrdb"
    root = parsed(path, ElementTree.fromstring, ElementTree.ParseError)
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a KLayout report database")
    count = 0
    for item in items.findall("item"):
        text = item.findtext("multiplicity", "1").strip()
        if not text.isdigit():
            raise ReportError(f"{path}: bad multiplicity {text!r}")
        count += int(text)
    return count


def slacks(report_folder):
    """{(corner, check): slack in ns} from the flow's closing report."""
    path = report_folder / "6_seq_slack.rpt"
    found = {}
    for match in re.finditer(r"(?m)^corner (\S+) (\S+) (\S+)$", read_text(path)):
        try:
            found[match[1], match[2]] = float(match[3])
        except ValueError:
            raise ReportError(f"{path}: bad slack {match[3]!r} at {match[1]} {match[2]}") from None
    for corner in CORNERS:
        for check in CHECKS:
            value = found.get((corner, check))
            if value is None:
                raise ReportError(f"{path}: no {check} slack at the {corner} corner")
            if value != value or abs(value) == float("inf"):
                raise ReportError(f"{path}: {check} slack at the {corner} corner is {value}")
    return {(corner, check): found[corner, check] for corner in CORNERS for check in CHECKS}


def figures(work):
    log_folder, report_folder = folders(work)
    routing, antenna = route_counts(log_folder)
    lines = [("routing", f"violations = {routing}"),
             ("drc", f"violations = {drc_count(report_folder)}"),
             ("antenna", f"violations = {antenna}")]
    for (corner, check), value in slacks(report_folder).items():
        lines.append((f"{corner} {check}", f"slack_ns = {value:.4f}"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="merrin.seqflow")
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        lines = figures(args.work)
    except ReportError as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1
    for label, line in lines:
        print(f"{label}:")
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

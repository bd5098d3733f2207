import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2/corr_trim/base")

ROUTE_ENTRY = re.compile(r"violation type: \S")
ROUTE_DETAIL = re.compile(r"\t(srcs: |bbox = )")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s+(\d+(?:\.\d+)?)\s*$")
LEAST_DERATE = {"early": 0.95, "late": 1.05}


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def last_count(pattern, text, path):
    counts = pattern.findall(text)
    if not counts:
        raise ReportError(f"{path} has no line matching {pattern.pattern!r}")
    return int(counts[-1])


def route_violations(report_path, log_path):
    """Markers left by the last detailed route, checked against the count in its log."""
    entries = 0
    for number, line in enumerate(read(report_path).splitlines(), 1):
        if ROUTE_ENTRY.match(line):
            entries += 1
        elif not (ROUTE_DETAIL.match(line) and entries):
            raise ReportError(f"{report_path}:{number}: not a routing marker line: {line!r}")
    logged = last_count(ROUTE_COUNT, read(log_path), log_path)
    if logged != entries:
        raise ReportError(f"{report_path} lists {entries} markers but {log_path} counts {logged}")
    return entries


def antenna_violations(report_path, log_path):
    """Nets that break an antenna rule after the last repair, checked against the log."""
    text = read(report_path)
    blocks = re.split(r"^Net: ", text, flags=re.M)
    if blocks[0].strip():
        raise ReportError(f"{report_path} does not start with a net: {blocks[0].splitlines()[0]!r}")
    nets = blocks[1:]
    for block in nets:
        if "(VIOLATED)" not in block:
            raise ReportError(f"{report_path}: net {block.split()[0]} is listed without a violated rule")
    logged = last_count(ANTENNA_COUNT, read(log_path), log_path)
    if logged != len(nets):
        raise ReportError(f"{report_path} lists {len(nets)} nets but {log_path} counts {logged}")
    return len(nets)


def drc_violations(path):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} is not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path} has no items section")
    return len(items.findall("item"))


def check_derates(path):
    """The flow's last SDC must derate cell and net delays by at least 5%, early and late."""
    factors = {}
    for line in read(path).splitlines():
        match = DERATE.match(line)
        if not match:
            continue
        flags = match.group(1).split()
        # a derate on the clock or data side alone, or on one edge, covers only part of each path
        if not set(flags) <= {"-early", "-late", "-cell_delay", "-net_delay"}:
            continue
        edges = [flag[1:] for flag in flags if flag in ("-early", "-late")] or ["early", "late"]
        kinds = [flag[1:] for flag in flags if flag in ("-cell_delay", "-net_delay")] or ["cell_delay", "net_delay"]
        for edge in edges:
            for kind in kinds:
                factors[edge, kind] = float(match.group(2))
    for edge, least in LEAST_DERATE.items():
        for kind in ("cell_delay", "net_delay"):
            factor = factors.get((edge, kind))
            if factor is None or (factor > least if edge == "early" else factor < least):
                raise ReportError(f"{path} does not derate {edge} {kind.replace('_', ' ')}s by 5%: {factor}")


def corner_slacks(path):
    """Worst slack of each (corner, max or min) in OpenSTA path reports."""
    text = read(path)
    if "No paths found" in text:
        raise ReportError(f"{path} has a check with no paths")
    paths = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    if paths[0].strip():
        raise ReportError(f"{path} does not start with a path: {paths[0].strip().splitlines()[0]!r}")
    worst = {}
    for block in paths[1:]:
        kind = re.search(r"^Path Type: (max|min)\s*$", block, re.M)
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.M)
        slacks = [SLACK.match(line) for line in block.splitlines() if "slack" in line]
        if not kind or not corner or len(slacks) != 1 or slacks[0] is None:
            first = block.splitlines()[0]
            raise ReportError(f"{path}: path '{first}' lacks a path type, a corner or one slack line")
        value = float(slacks[0].group(1))
        if (value < 0) != (slacks[0].group(2) == "VIOLATED"):
            raise ReportError(f"{path}: slack {value} disagrees with its verdict {slacks[0].group(2)}")
        key = (corner.group(1), kind.group(1))
        worst[key] = min(value, worst.get(key, value))
    for corner in CORNERS:
        for kind in ("max", "min"):
            if (corner, kind) not in worst:
                raise ReportError(f"{path} has no {kind} path at the {corner} corner")
    return worst


def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    route_log = work / "logs" / STAGE / "5_2_route.log"
    check_derates(work / "results" / STAGE / "6_final.sdc")
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    counts = {
        "route": route_violations(reports / "5_route_drc.rpt", route_log),
        "antenna": antenna_violations(reports / "drt_antennas.log", route_log),
        "drc": drc_violations(reports / "6_drc.lyrdb"),
    }
    result = {"violations": sum(counts.values())}
    result.update({f"{name}_violations": count for name, count in counts.items()})
    result["setup_slack_ns"] = min(slacks[corner, "max"] for corner in CORNERS)
    result["hold_slack_ns"] = min(slacks[corner, "min"] for corner in CORNERS)
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[corner, "max"]
        result[f"hold_slack_{corner}_ns"] = slacks[corner, "min"]
    return result


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m measure.flow_reports WORK_DIR")
    try:
        result = figures(arguments[0])
    except ReportError as error:
        raise SystemExit(f"flow reports: {error}") from None
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])

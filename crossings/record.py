"""Write the crossings record from the runs that `make crossings` leaves."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ERROR = re.compile(r"^(Error\b|Traceback|.*simulation\(s\) aborted)")
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class RecordError(Exception):
    pass


def read_config(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = [bench["name"] for bench in config.get("bench", [])]
    if not corners or not benches:
        raise RecordError(f"{path} names no corner or no bench")
    limits = {}
    for row in config.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        limits[(bench, figure)] = {"row": row["name"], "min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", "")}
    return corners, benches, limits


def read_figures(folder):
    """Figures that a run and its post printed as `name = number`, the last of each name.

    A deck bench writes run.log and a command bench command.log.
    """
    log = next((folder / name for name in ("run.log", "command.log") if (folder / name).is_file()), None)
    if log is None:
        raise RecordError("no log, the run did not start")
    figures = {}
    for path in (log, folder / "post.log"):
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            line = line.strip()
            if ERROR.match(line):
                raise RecordError(f"{path.name} says {line!r}")
            match = FIGURE.match(line)
            if match:
                value = float(match[2])
                if not math.isfinite(value):
                    raise RecordError(f"{match[1]} is {match[2]}")
                figures[match[1]] = value
    if not figures:
        raise RecordError("the log holds no figure")
    return figures


def collect(runs, benches, corners):
    """Figures of every bench at every crossing, or the reason that there are none."""
    results = {}
    for bench in benches:
        for corner in corners:
            try:
                results[(bench, corner)] = read_figures(Path(runs) / "spec" / bench / corner)
            except RecordError as error:
                results[(bench, corner)] = str(error)
    return results


def verdict(value, limit):
    if limit["max"] is not None and value > limit["max"]:
        return f"above its limit of {limit['max']:g}"
    if limit["min"] is not None and value < limit["min"]:
        return f"below its limit of {limit['min']:g}"
    return None


def failures(results, limits, benches, corners):
    found = []
    for bench in benches:
        for corner in corners:
            figures = results[(bench, corner)]
            if isinstance(figures, str):
                found.append(f"The {bench} bench failed to run at {corner}: {figures}.")
                continue
            for (limit_bench, figure), limit in limits.items():
                if limit_bench != bench:
                    continue
                if figure not in figures:
                    found.append(f"The {bench} bench printed no {figure} at {corner}, so row {limit['row']} fails there.")
                    continue
                reason = verdict(figures[figure], limit)
                if reason:
                    found.append(f"Row {limit['row']} fails at {corner}: {bench}.{figure} is "
                                 f"{figures[figure]:.4g} {limit['unit']}".rstrip() + f", {reason}.")
    return found


def limit_text(limit):
    if limit is None:
        return ""
    parts = []
    if limit["min"] is not None:
        parts.append(f"at least {limit['min']:g}")
    if limit["max"] is not None:
        parts.append(f"at most {limit['max']:g}")
    return " and ".join(parts)


def cell(figures, figure, limit):
    if isinstance(figures, str):
        return "did not run"
    if figure not in figures:
        return "missing" if limit else ""
    value = figures[figure]
    text = f"{value:.4g}"
    if limit and verdict(value, limit):
        return f"**{text} fails**"
    return text


def table(results, limits, benches, corners):
    lines = ["| figure | limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for bench in benches:
        names = []
        for corner in corners:
            figures = results[(bench, corner)]
            if not isinstance(figures, str):
                names += [name for name in figures if name not in names]
        names += [figure for (limit_bench, figure) in limits if limit_bench == bench and figure not in names]
        if not names:
            names = ["(none)"]
        for name in names:
            limit = limits.get((bench, name))
            cells = [cell(results[(bench, corner)], name, limit) for corner in corners]
            lines.append(f"| {bench}.{name} | {limit_text(limit)} | " + " | ".join(cells) + " |")
    return lines


def render(results, limits, benches, corners, command, revision=None):
    found = failures(results, limits, benches, corners)
    lines = [
        "# Crossings record",
        "",
        f"Generated by crossings/record.py from the runs of `{command}`"
        + (f" on commit {revision}" if revision else "") + ". Do not edit by hand.",
        "",
        "Each block's shortest bench ran once at every crossing of crossings/crossings.toml, on the extracted "
        "multiplier and the other blocks' schematics with estimated wire loads, with nominal devices. A limit is the specification's, or the project's own "
        "where signoff/correlator.toml sets one. A figure without a limit has no row at these crossings and is "
        "printed for reference.",
        "",
        "## Failures",
        "",
    ]
    lines += [f"- {text}" for text in found] if found else ["No figure fails its limit, and every bench ran at every crossing."]
    lines += ["", "## Figures", ""] + table(results, limits, benches, corners)
    return "\n".join(lines) + "\n", found


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m crossings.record")
    parser.add_argument("config")
    parser.add_argument("runs")
    parser.add_argument("output")
    parser.add_argument("--command", required=True)
    parser.add_argument("--revision")
    options = parser.parse_args(arguments)
    try:
        corners, benches, limits = read_config(options.config)
    except RecordError as error:
        raise SystemExit(str(error)) from None
    results = collect(options.runs, benches, corners)
    text, found = render(results, limits, benches, corners, options.command, options.revision)
    Path(options.output).write_text(text)
    print(f"{options.output}: {len(found)} failures")


if __name__ == "__main__":
    main(sys.argv[1:])

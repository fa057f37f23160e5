"""Route violations of a placed design, counted by our cell, its orientation and its offset to the met1 tracks."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LISTER = ROOT / "study/pin_access/instances.tcl"
# positions in the report and the listing are in um to 0.1 nm
TOLERANCE = 5e-5


class PinAccessError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    kind: str
    sources: tuple
    box: tuple
    layer: str


@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    orient: str
    box: tuple


_NUMBER = r"(-?\d+(?:\.\d+)?)"
_BOX = re.compile(rf"^\s*bbox = \(\s*{_NUMBER},\s*{_NUMBER}\s*\) - \(\s*{_NUMBER},\s*{_NUMBER}\s*\) on Layer (\S+)\s*$")


def read_report(path):
    """The violations of detailed routing's DRC report, none when the report is empty."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    violations = []
    index = 0
    while index < len(lines):
        kind = lines[index].strip()
        if not kind.startswith("violation type:") or index + 2 >= len(lines):
            raise PinAccessError(f"{path}: cannot read line {lines[index]!r}")
        sources = lines[index + 1].strip()
        box = _BOX.match(lines[index + 2])
        if not sources.startswith("srcs:") or not box:
            raise PinAccessError(f"{path}: cannot read the violation after {lines[index]!r}")
        x0, y0, x1, y1 = (float(value) for value in box.groups()[:4])
        violations.append(Violation(kind.split(":", 1)[1].strip(), tuple(sources.split()[1:]),
                                    (x0, y0, x1, y1), box.group(5)))
        index += 3
    return violations


def parse_listing(text):
    """Our instances and the vertical met1 tracks (origin, pitch) from instances.tcl's output."""
    instances, tracks = [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("eslice-"):
            continue
        try:
            if fields[0] == "eslice-instance" and len(fields) == 8:
                instances.append(Instance(fields[1], fields[2], fields[3], tuple(float(value) for value in fields[4:])))
                continue
            if fields[0] == "eslice-tracks" and len(fields) == 3:
                tracks.append((float(fields[1]), float(fields[2])))
                continue
        except ValueError:
            pass
        raise PinAccessError(f"cannot read the listing line {line!r}")
    if len(tracks) != 1 or not tracks[0][1] > 0:
        raise PinAccessError(f"the listing gave {len(tracks)} usable met1 track lines, not one")
    if not instances:
        raise PinAccessError("the listing holds none of our instances")
    return instances, tracks[0]


def read_database(odb):
    odb = Path(odb)
    if not odb.is_file():
        raise PinAccessError(f"{odb} does not exist")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(LISTER)],
                            env={**os.environ, "ODB": str(odb)}, capture_output=True, text=True)
    if result.returncode != 0:
        raise PinAccessError(f"openroad could not list {odb}:\n{result.stdout}{result.stderr}")
    return parse_listing(result.stdout)


def offset(instance, tracks):
    """How far the instance's left edge lies past the nearest met1 track on its left, in um."""
    origin, pitch = tracks
    return round((instance.box[0] - origin) % pitch, 3) % pitch


def _touches(a, b):
    return (a[0] <= b[2] + TOLERANCE and b[0] <= a[2] + TOLERANCE
            and a[1] <= b[3] + TOLERANCE and b[1] <= a[3] + TOLERANCE)


def owners(violation, instances):
    """Our instances that the violation names as a source, or else those whose box it touches."""
    named = {source.split(":", 1)[1] for source in violation.sources if source.startswith("inst:")}
    found = [instance for instance in instances if instance.name in named]
    if found:
        return found
    return [instance for instance in instances if _touches(violation.box, instance.box)]


def tally(violations, instances, tracks):
    """Rows of (master, orient, instances, violations, instances hit, offsets hit), and the count outside our cells."""
    groups = {}
    for instance in instances:
        groups.setdefault((instance.master, instance.orient), []).append(instance)
    counts = {key: [0, set()] for key in groups}
    outside = 0
    for violation in violations:
        found = owners(violation, instances)
        if not found:
            outside += 1
        for key in {(instance.master, instance.orient) for instance in found}:
            counts[key][0] += 1
        for instance in found:
            counts[instance.master, instance.orient][1].add(instance)
    rows = []
    for key in sorted(groups):
        hit = counts[key][1]
        rows.append((key[0], key[1], len(groups[key]), counts[key][0], len(hit),
                     sorted({offset(instance, tracks) for instance in hit})))
    return rows, outside


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", type=Path, help="the flow's results folder")
    parser.add_argument("--report", type=Path, help="the route DRC report (default: RESULTS/reports/5_route_drc.rpt)")
    parser.add_argument("--odb", type=Path, help="the routed database (default: RESULTS/5_route.odb)")
    args = parser.parse_args(argv)
    try:
        violations = read_report(args.report or args.results / "reports/5_route_drc.rpt")
        instances, tracks = read_database(args.odb or args.results / "5_route.odb")
    except PinAccessError as error:
        print(f"pin access: {error}", file=sys.stderr)
        return 1
    rows, outside = tally(violations, instances, tracks)
    print("cell orient instances violations instances_hit offsets_hit_um")
    for master, orient, count, found, hit, offsets in rows:
        print(f"{master} {orient} {count} {found} {hit} {','.join(f'{value:.2f}' for value in offsets) or '-'}")
    print(f"violations {len(violations)}, outside our cells {outside}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

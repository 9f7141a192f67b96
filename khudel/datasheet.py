import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from khudel.measure import MeasureError

BEGIN = "<!-- BEGIN make datasheet-table -->"
END = "<!-- END make datasheet-table -->"

# Command benches whose figures come from no transistor netlist
BENCH_SOURCE = {"model": "model against the extracted core", "ctrl_bench": "RTL", "ctrl_flow": "flow"}
NETLIST_SOURCE = {"configured": "extracted core", "schematic": "schematic"}

# Figures that are only a lower bound where a flag of the same run is 0: the p1db sweep prints its
# highest level when the gain has not fallen by 1 dB there.
LOWER_BOUND_FLAGS = {"p1db.ip1db_dbm": "p1db_compressed"}


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except FileNotFoundError:
        raise MeasureError(f"{path}: file is missing") from None
    except tomllib.TOMLDecodeError as exc:
        raise MeasureError(f"{path}: cannot be read ({exc})") from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = limits.get("spec", [])
    if not corners or not rows:
        raise MeasureError(f"{path}: no corners or no spec rows")
    for row in rows:
        if "name" not in row or "figure" not in row or ("max" in row) == ("min" in row):
            raise MeasureError(f"{path}: spec row {row.get('name', '?')} needs a name, a figure "
                               "and one of max or min")
    return corners, rows


def read_values(path):
    """Values of every row by (row, corner), with the netlist each came from."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise MeasureError(f"{path}: header must name row, where, value and netlist")
            for number, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise MeasureError(f"{path}: line {number} holds no number") from None
                if not math.isfinite(value):
                    raise MeasureError(f"{path}: line {number} holds a value that is not finite")
                corner = (record["where"] or "").split(",")[0].strip()
                if not corner:
                    raise MeasureError(f"{path}: line {number} names no corner")
                values.setdefault((record["row"], corner), []).append((value, record["netlist"]))
    except FileNotFoundError:
        raise MeasureError(f"{path}: file is missing (run signoff run first)") from None
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


REVISION_FILE = "revision.txt"
REVISION = re.compile(r"^[0-9a-f]{7,40}(-dirty)?$")


def read_revision(path):
    """The run's command and source revision from the file that the run left beside its values."""
    fields = {}
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file is missing, so the run's revision is not known") from None
    for number, line in enumerate(lines, start=1):
        key, _, value = line.partition(" ")
        if key not in ("revision", "command") or not value.strip() or key in fields:
            raise MeasureError(f"{path}: line {number} is not 'revision REV' or 'command COMMAND' once each")
        fields[key] = value.strip()
    if set(fields) != {"revision", "command"}:
        raise MeasureError(f"{path}: needs a revision line and a command line")
    if not REVISION.match(fields["revision"]):
        raise MeasureError(f"{path}: '{fields['revision']}' is not a git revision")
    return fields["command"], fields["revision"]


def run_words(command, revision):
    words = f"the spec check of {command} at revision {revision}"
    if revision.endswith("-dirty"):
        words += " (the tree held uncommitted changes)"
    return words


def worst(row, values):
    """The value that the row judges among several at one corner: the largest for a max row."""
    numbers = [value for value, _ in values]
    return max(numbers) if "max" in row else min(numbers)


def missed(row, value):
    return value > row["max"] if "max" in row else value < row["min"]


def format_value(value, count=False):
    """Three significant digits, or a whole number for a count (a row without a unit)."""
    if count and value.is_integer():
        return f"{int(value)}"
    if abs(value) < 0.001:
        return f"{value:.1e}"
    return f"{value:#.3g}" if abs(value) < 1000 else f"{value:.0f}"


def read_flag(path, name):
    """A 0 or 1 figure printed as 'name = value' in a bench's post.log."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file is missing, so {name} is not known") from None
    found = [line.split("=", 1)[1].strip() for line in lines
             if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise MeasureError(f"{path}: needs one line '{name} = 0' or '{name} = 1'")
    return int(found[0])


def table_rows(corners, rows, values, runs=None):
    """runs: the folder that holds each bench's folder of each corner, for the flags of lower bounds."""
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        judged = row.get("corners", corners)
        absent = [corner for corner in judged if (row["name"], corner) not in values]
        if absent:
            raise MeasureError(f"row {row['name']} has no value at {', '.join(absent)}")

        cells = []
        netlists = set()
        for corner in corners:
            if corner not in judged:
                cells.append("")
            else:
                at_corner = values[(row["name"], corner)]
                value = worst(row, at_corner)
                netlists.update(netlist for _, netlist in at_corner)
                text = format_value(value, count=not row.get("unit"))
                flag = LOWER_BOUND_FLAGS.get(row["figure"])
                if flag is not None:
                    if runs is None:
                        raise MeasureError(f"row {row['name']} needs its run folder to read {flag}")
                    if not read_flag(Path(runs) / bench / corner / "post.log", flag):
                        text = "above " + text
                cells.append(text + (" (missed)" if missed(row, value) else ""))

        if bench in BENCH_SOURCE:
            source = BENCH_SOURCE[bench]
        elif netlists:
            source = " and ".join(sorted(NETLIST_SOURCE.get(netlist, netlist) for netlist in netlists))
        else:
            source = ""
        bound = f"{row['max']:g} max" if "max" in row else f"{row['min']:g} min"
        if len(judged) < len(corners):
            bound += f" at {', '.join(judged)}"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        unit = row.get("unit", "")
        about = row.get("about", "").replace("|", "/")
        lines.append(f"| {name} | {about} | {bound} | {unit} | " + " | ".join(cells)
                     + f" | {source} | {bench} |")
    return lines


def table(corners, rows, values, run, runs=None):
    header = (f"| Row | What | Limit | Unit | {' | '.join(corners)} | Source | Bench |\n"
              f"|---|---|---|---|{'---|' * len(corners)}---|---|")
    note = f"Generated by make datasheet-table from {run}."
    return "\n".join([note, "", header] + table_rows(corners, rows, values, runs))


def replace_block(text, block, label):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise MeasureError(f"{label}: needs exactly one {BEGIN} and one {END} after it")
    start = text.index(BEGIN) + len(BEGIN)
    return text[:start] + "\n" + block + "\n" + text[text.index(END):]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khudel.datasheet",
                                     description="The datasheet's table of locked rows from a signoff run.")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--limits", default="signoff/khudel.limits.toml")
    parser.add_argument("--revision", help=f"the run's revision file (default: {REVISION_FILE} beside the values)")
    parser.add_argument("--datasheet", default="doc/datasheet.md",
                        help="file whose marked block is replaced")
    arguments = parser.parse_args(argv)
    try:
        corners, rows = read_limits(arguments.limits)
        revision = arguments.revision or Path(arguments.values).parent / REVISION_FILE
        run = run_words(*read_revision(revision))
        block = table(corners, rows, read_values(arguments.values), run, Path(arguments.values).parent)
        path = Path(arguments.datasheet)
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise MeasureError(f"{path}: file is missing") from None
        path.write_text(replace_block(text, block, str(path)))
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"wrote the table of {len(rows)} rows into {arguments.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_RUN = "not run"
NOT_A_CORNER = "n/a"
MET = ("met", "met on the schematic")


class ReportError(ValueError):
    pass


def specification(config, root=ROOT):
    """Corner names and spec rows of a signoff configuration, its includes read first, as signoff reads
    them from the project's root."""
    corners, rows = [], []

    def read(path):
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise ReportError(f"{path}: no such configuration") from None
        except tomllib.TOMLDecodeError as error:
            raise ReportError(f"{path}: {error}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            read(Path(root) / name)
        corners.extend(corner["name"] for corner in data.get("corner", []))
        rows.extend(data.get("spec", []))

    read(Path(config))
    if not corners:
        raise ReportError(f"{config}: no corner")
    if not rows:
        raise ReportError(f"{config}: no spec row")

    spec = []
    for row in rows:
        names = row.get("corners", corners)
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise ReportError(f"row {row['name']}: corner {unknown[0]} is not a corner of {config}")
        spec.append(dict(name=row["name"], about=row.get("about", row["name"]), corners=list(names),
                         stretch=bool(row.get("stretch", False))))
    abouts = [row["about"] for row in spec]
    twice = sorted({about for about in abouts if abouts.count(about) > 1})
    if twice:
        raise ReportError(f"{config}: two rows share the words '{twice[0]}', so table.md cannot tell them apart")
    return corners, spec


def cells(line):
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")) or len(text) < 2:
        return None
    return [cell.strip() for cell in text[1:-1].split("|")]


def read_table(path):
    """Limit, unit and status of every row of spec/table.md, by the row's words."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise ReportError(f"{path}: the first line is not the header {' | '.join(TABLE_HEADER)}")
    if cells(lines[1]) is None or any(set(cell) - {"-", ":"} or not cell for cell in cells(lines[1])):
        raise ReportError(f"{path}, line 2: not the header's rule")

    rows = {}
    for number, line in enumerate(lines[2:], start=3):
        found = cells(line)
        if found is None or len(found) != len(TABLE_HEADER):
            raise ReportError(f"{path}, line {number}: not a row of {len(TABLE_HEADER)} cells: {line!r}")
        entry = dict(zip(TABLE_HEADER, found))
        if not entry["Row"] or not entry["Status"]:
            raise ReportError(f"{path}, line {number}: a row without its words or its status")
        if entry["Row"] in rows:
            raise ReportError(f"{path}, line {number}: row '{entry['Row']}' again")
        rows[entry["Row"]] = dict(limit=entry["Limit"], unit=entry["Unit"], status=entry["Status"])
    if not rows:
        raise ReportError(f"{path}: no rows")
    return rows


def read_values(path):
    """Every figure of spec/values.csv as the number's text, by row name and corner."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise ReportError(f"{path}: the first line is not the header {','.join(VALUES_HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise ReportError(f"{path}, line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, value = fields[0], fields[1], fields[2]
        try:
            number_value = float(value)
        except ValueError:
            raise ReportError(f"{path}, line {number}: '{value}' is not a number") from None
        if not name or not where:
            raise ReportError(f"{path}, line {number}: a value without its row or corner")
        if (name, where) in values:
            raise ReportError(f"{path}, line {number}: row {name} at {where} again")
        values[name, where] = f"{number_value:.6g}"
    return values


def results(report, config, root=ROOT):
    """Corner names and one row a spec row: name, words, a cell a corner, limit and verdict. A corner at
    which a row must hold and which has no value reads 'not run', and the row is then open whatever its
    status says."""
    corners, spec = specification(config, root)
    table = read_table(Path(report) / "spec" / "table.md")
    values = read_values(Path(report) / "spec" / "values.csv")

    words = {row["about"] for row in spec}
    stray = [about for about in table if about not in words]
    if stray:
        raise ReportError(f"table.md row '{stray[0]}' is not a row of {config}")
    names = {row["name"]: row for row in spec}
    for name, where in values:
        if name not in names:
            raise ReportError(f"values.csv row {name} is not a row of {config}")
        if where not in names[name]["corners"]:
            raise ReportError(f"values.csv row {name} at {where}, which is not one of its corners")

    rows = []
    for row in spec:
        if row["about"] not in table:
            raise ReportError(f"row {row['name']} is missing from table.md")
        entry = table[row["about"]]
        figures = {}
        for corner in corners:
            if corner not in row["corners"]:
                figures[corner] = NOT_A_CORNER
            else:
                figures[corner] = values.get((row["name"], corner), NOT_RUN)
        missing = [corner for corner in corners if figures[corner] == NOT_RUN]

        # signoff says "met on the schematic" for a row judged before layout, and "met" where no layout applies
        reasons = [] if entry["status"] in MET else [entry["status"]]
        if missing:
            reasons.append(f"not run at {', '.join(missing)}")
        verdict = "open (" + "; ".join(reasons) + ")" if reasons else "met"
        if row["stretch"]:
            verdict = "stretch, " + verdict
        limit = f"{entry['limit']} {entry['unit']}".strip()
        rows.append(dict(name=row["name"], about=row["about"], figures=figures, limit=limit, verdict=verdict))
    return corners, rows


def escape(text):
    for mark in ("\\", "*", "`", "|", "_"):
        text = text.replace(mark, "\\" + mark)
    return text


def rst(corners, rows, run):
    lines = [f"This table is generated by doc/results.py from the sign-off report of {escape(run)} "
             "(spec/table.md and spec/values.csv), so it is not edited by hand.",
             "",
             ".. list-table:: Sign-off rows",
             "   :header-rows: 1",
             ""]
    header = ["Row", "About", *corners, "Limit", "Met or open"]
    for row in [header] + [[row["name"], row["about"], *(row["figures"][c] for c in corners), row["limit"],
                            row["verdict"]] for row in rows]:
        lines.append(f"   * - {escape(row[0])}")
        lines += [f"     - {escape(cell)}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="the datasheet's results table from a signoff report")
    parser.add_argument("--run", required=True, help="the run that made the report, e.g. '.ci/run of commit abc1234'")
    parser.add_argument("--report", default=str(ROOT / "build" / "signoff" / "cpll"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "cpll.toml"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "results.rst"))
    args = parser.parse_args()
    if not args.run.strip():
        sys.exit("results: --run must name the run")
    try:
        corners, rows = results(args.report, args.config)
    except ReportError as error:
        sys.exit(f"results: {error}")
    Path(args.output).write_text(rst(corners, rows, args.run.strip()))
    print(f"wrote {args.output}: {len(rows)} rows, {sum(row['verdict'] == 'met' for row in rows)} met")


if __name__ == "__main__":
    main()

"""Crossing tables for the crossings note."""

import argparse
import re
import sys
from pathlib import Path

BEGIN = ".. tables written by crossings/tables.py"
END = ".. end of the written tables"

RESULT = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<rest>.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<detail>.*)$")

CALIBRATE = ["code", "done_us", "f3db_mhz", "f3db_untrimmed_mhz", "gd_dev_pct", "replica_swing_v", "power_mw"]


class TableError(RuntimeError):
    pass


def read_log(path, corner, benches):
    """Figures by (bench, at), failures and row verdicts of one crossing's signoff sim log."""
    if not path.exists():
        raise TableError(f"{path} is missing: run make crossings")
    figures, failures, rows = {}, {}, {}
    for line in path.read_text().splitlines():
        if line.startswith("SIGNOFF ERROR"):
            raise TableError(f"{path}: {line}")
        row = ROW.match(line)
        if row:
            rows[row["row"]] = (row["status"], row["detail"])
            continue
        result = RESULT.match(line)
        if not result or result["bench"] not in benches or result["corner"] != corner:
            continue
        at = result["at"].strip()
        pairs = [FIGURE.match(piece) for piece in result["rest"].split(", ")]
        if all(pairs):
            figures[result["bench"], at] = {pair[1]: pair[2] for pair in pairs}
        else:
            failures[result["bench"], at] = result["rest"]
    for bench in benches:
        if not any(key[0] == bench for key in list(figures) + list(failures)):
            failures[bench, ""] = "no result in the log"
    return figures, failures, rows


def simple_table(header, body):
    """An RST simple table."""
    widths = [max(len(str(line[column])) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    lines.append(rule)
    return "\n".join(lines)


def bench_table(bench, corners, logs, names=None):
    keys = sorted({key for corner in corners for key in logs[corner][0] if key[0] == bench}, key=lambda key: key[1])
    body = []
    for key in keys:
        found = names or sorted({name for corner in corners for name in logs[corner][0].get(key, {})})
        for name in found:
            label = f"{name} ({key[1]})" if key[1] else name
            body.append([label] + [logs[corner][0].get(key, {}).get(name, "none") for corner in corners])
    for corner in corners:
        for key, message in logs[corner][1].items():
            if key[0] == bench:
                label = f"failed ({key[1]})" if key[1] else "failed"
                body.append([label] + [message if other == corner else "" for other in corners])
    return simple_table(["Figure"] + corners, body)


def row_table(corners, logs):
    names = list(dict.fromkeys(name for corner in corners for name in logs[corner][2]))
    body = []
    for name in names:
        cells = []
        for corner in corners:
            status, detail = logs[corner][2].get(name, ("not run", ""))
            verdict = status.split(" on the ")[0]
            value = detail.split(" (")[0] if verdict in ("met", "missed", "measured") else ""
            cells.append(f"{value} {verdict}" if value else verdict)
        body.append([name] + cells)
    return simple_table(["Row"] + corners, body)


def tables(corners, benches, logs):
    parts = ["Calibration", "^^^^^^^^^^^", "", bench_table("calibrate", corners, logs, CALIBRATE), "",
             "Rows", "^^^^", "", row_table(corners, logs), ""]
    for bench in benches:
        if bench == "calibrate":
            continue
        parts += [bench, "^" * len(bench), "", bench_table(bench, corners, logs), ""]
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("note", type=Path)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    options = parser.parse_args()

    # read every crossing
    logs = {}
    for corner in options.corners:
        print(f"tables: reading {corner}", file=sys.stderr)
        logs[corner] = read_log(options.folder / f"{corner}.log", corner, options.benches)

    # replace the written part of the note
    text = options.note.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{options.note} needs one '{BEGIN}' line followed by one '{END}' line")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    options.note.write_text(head + BEGIN + "\n\n" + tables(options.corners, options.benches, logs) + "\n" + END + tail)
    print(f"tables: wrote {options.note}", file=sys.stderr)

    # fail on any run that gave no figure
    failed = [f"{key[0]} at {corner}" for corner in options.corners for key in logs[corner][1]]
    if failed:
        raise TableError(f"no figure from {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        sys.exit(f"tables: {error}")

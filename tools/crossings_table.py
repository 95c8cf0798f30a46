"""Table of the crossings runs: each bench's figures at each crossing against the rows that use them."""

import argparse
import math
import os
import re
import sys
import tomllib

# printed beside the row figures, with no limit of their own
SHOWN = {
    "comparator_offset": ["offset_first_mv", "tdec_ns", "tdec_first_ns"],
    "delay_cell_timing": ["td_short_ns", "td_long_ns"],
    "bootstrap_idle": ["ron_ohm", "overstress_mv"],
    "bootstrap_startup": ["final_error_mv", "boost_p_v", "boost_n_v"],
}


class TableError(Exception):
    pass


def load_rows(config):
    """Rows of a configuration and the files it includes, as {figure: [row, ...]}."""
    rows = {}
    pending = [config]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from error
        include = data.get("include", [])
        pending.extend([include] if isinstance(include, str) else include)
        for row in data.get("spec", []):
            if row.get("stretch"):
                continue
            if "figure" not in row or ("min" not in row and "max" not in row):
                raise TableError(f"{path}: row {row.get('name')} has no figure or bound")
            rows.setdefault(row["figure"], []).append(row)
    return rows


def parse_log(text, bench, corner):
    """Figures printed on the run's summary line, or None when the run gave none."""
    summary = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: (.*)$")
    for line in text.splitlines():
        match = summary.match(line)
        if match:
            figures = {}
            for name, value in re.findall(r"(\w+)=([^,\s]+)", match.group(1)):
                if ".." in value:
                    continue
                try:
                    figures[name] = float(value)
                except ValueError as error:
                    raise TableError(f"{bench} at {corner}: unreadable {name}={value}") from error
            return figures or None
    return None


def bound_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']}{unit}")
    text = f"{row['name']}: {' and '.join(parts)}"
    if row.get("statistic"):
        text += f" ({row['statistic']} of {row.get('samples', 1)} samples)"
    return text


def judge(value, row):
    """True when a value meets the row. A statistic row is judged on the nominal value alone."""
    if value is None or math.isnan(value):
        return False
    if row.get("statistic"):
        value = abs(value)
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def first_line(text):
    for line in text.splitlines():
        if line.strip():
            return line.strip()
    return "empty log"


def table_lines(rows, logs, corners, benches):
    """List-table lines, and the count of figures that miss a row or could not be read."""
    body = []
    misses = 0
    for bench in benches:
        row_figures = sorted({figure.split(".", 1)[1] for figure in rows if figure.split(".", 1)[0] == bench})
        for corner in corners:
            path = os.path.join(logs, f"{bench}.{corner}.log")
            if not os.path.exists(path):
                body.append([bench, corner, "", "not run", "", "no"])
                misses += 1
                continue
            with open(path) as handle:
                text = handle.read()
            figures = parse_log(text, bench, corner)
            if figures is None:
                body.append([bench, corner, "", f"run failed: {first_line(text)}", "", "no"])
                misses += 1
                continue
            for name in row_figures:
                value = figures.get(name)
                for row in rows[f"{bench}.{name}"]:
                    met = judge(value, row)
                    misses += not met
                    shown = "not printed" if value is None else f"{value:g}"
                    body.append([bench, corner, name, shown, bound_text(row), "yes" if met else "no"])
            for name in SHOWN.get(bench, []):
                if name in figures:
                    body.append([bench, corner, name, f"{figures[name]:g}", "", ""])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [["Bench", "Crossing", "Figure", "Value", "Row and limit", "Met"]] + body:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--logs", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        rows = load_rows(args.config)
        lines, misses = table_lines(rows, args.logs, args.corners, args.benches)
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"crossings_table: {misses} figures miss a row or gave no value", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

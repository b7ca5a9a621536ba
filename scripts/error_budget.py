"""The model's error budget for one parameters.json as an RST table, each group of errors alone on the ideal loop and then all together."""

import argparse
import sys
import time

sys.path.insert(0, ".")
from kavnotch import model  # noqa: E402

COLUMNS = ("error", "sndr_peak_db", "im3_dbc")


def rst_table(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(COLUMNS))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)), rule]
    for row in rows[1:]:
        cells = [row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]
        lines.append("  ".join(cells).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.json of a model run")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--missing-ok", action="store_true",
                        help="let fields missing from an older parameters.json keep their defaults")
    args = parser.parse_args()

    try:
        params = model.Parameters.from_json(args.parameters, args.missing_ok)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    start = time.process_time()
    budget = model.error_budget(params, seed=args.seed)
    rows = [COLUMNS] + [(group, f"{figures['sndr_peak_db']:.2f}", f"{figures['im3_dbc']:.2f}")
                        for group, figures in budget.items()]
    print(rst_table(rows))
    print(f"error budget took {time.process_time() - start:.1f} s of CPU", file=sys.stderr)


if __name__ == "__main__":
    main()

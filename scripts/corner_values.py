"""Each row's figure at each corner, from the values.csv that signoff writes beside table.md.

    python3 scripts/corner_values.py build/corners/spec/values.csv tt,ss_cold,ss_hot,ff_cold,ff_hot

A row swept with at = {...} gets one line for each setting. Mismatch samples
are left out, since make mismatch records them.
"""
import csv
import sys


def main():
    path, corners = sys.argv[1], sys.argv[2].split(",")
    table = {}
    try:
        rows = list(csv.DictReader(open(path)))
    except OSError as error:
        sys.exit(f"corner_values: {error}")
    for row in rows:
        where = row["where"].split()
        if not where or where[0] not in corners or "sample" in where:
            continue
        label = " ".join([row["row"], *where[1:]])
        table.setdefault(label, {})[where[0]] = (row["value"], row["unit"])
    if not table:
        sys.exit(f"corner_values: {path} holds no figure at {', '.join(corners)}")
    print("| row | unit | " + " | ".join(corners) + " |")
    print("|---|---|" + "---|" * len(corners))
    for label, values in table.items():
        unit = next(iter(values.values()))[1]
        cells = [f"{float(values[corner][0]):.4g}" if corner in values else "" for corner in corners]
        print(f"| {label} | {unit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()

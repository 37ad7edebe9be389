import csv
import sys
import tomllib

LIMITS = "signoff/fold_adc.limits.toml"
CONFIG = "signoff/fold_adc.toml"              # rows of the project's own
BEGIN = "<!-- results begin: written by tools/results_table.py -->"
END = "<!-- results end -->"


class TableError(Exception):
    pass


def margin(spec, value):
    """Distance to the nearest bound, negative when the bound is missed."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def worst(spec, entries):
    """The entry with the least margin."""
    return min(entries, key=lambda entry: margin(spec, entry[1]))


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    return f"at least {spec['min']:g}{unit}" if "min" in spec else f"at most {spec['max']:g}{unit}"


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from error
    values = {}
    for number, row in enumerate(rows, start=2):
        try:
            values.setdefault(row["row"], []).append((row["where"], float(row["value"]), row["netlist"]))
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path}:{number}: unreadable row ({error})") from error
    return values


def table(specs, values, run):
    lines = [f"Figures of `{run}`, worst over the corners run.", "",
             "| Row | Limit | Worst | Where | Netlist | Status |", "|---|---|---|---|---|---|"]
    for spec in specs:
        kind = " (stretch)" if spec.get("stretch") else ""
        entries = values.get(spec["name"])
        if not entries:
            lines.append(f"| {spec['name']}{kind} | {limit_text(spec)} | | | | not run (signoff/pending) |")
            continue
        where, value, netlist = worst(spec, entries)
        status = "met" if margin(spec, value) >= 0 else "missed"
        lines.append(f"| {spec['name']}{kind} | {limit_text(spec)} | {value:.4g} | {where} | {netlist} | {status} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: results_table.py VALUES_CSV README")
    values_path, readme_path = argv
    try:
        specs = []
        for path in (LIMITS, CONFIG):
            with open(path, "rb") as handle:
                specs += tomllib.load(handle).get("spec", [])
        text = table(specs, read_values(values_path), "signoff run signoff/fold_adc.toml")
        with open(readme_path) as handle:
            readme = handle.read()
        if BEGIN not in readme or END not in readme:
            raise TableError(f"{readme_path} has no results markers")
    except TableError as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    head, rest = readme.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    with open(readme_path, "w") as handle:
        handle.write(f"{head}{BEGIN}\n{text}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

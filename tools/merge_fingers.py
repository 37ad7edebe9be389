import sys

JUNCTION = ("ad", "as", "pd", "ps")
SIZES = ("w", "l")
MULTIPLIERS = ("m", "mult", "nf")


class MergeError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"{where}: '{text}' is not a number") from None


def logical_lines(text):
    """Lines with SPICE continuations joined, each with the number of its first line."""
    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {line_number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((line_number, line.rstrip()))
    return lines


def parse_transistor(line, where):
    """A MOSFET's instance line as a dictionary, or None for any other subcircuit call."""
    tokens = line.split()
    first_parameter = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    positional = tokens[:first_parameter]
    if any("=" not in token for token in tokens[first_parameter:]):
        raise MergeError(f"{where}: a node or model follows the parameters")
    if len(positional) < 3:
        raise MergeError(f"{where}: instance has no nodes")
    model = positional[-1]
    if "fet" not in model.lower():
        return None
    if len(positional) != 6:
        raise MergeError(f"{where}: a transistor needs four nodes and a model")
    parameters = {}
    for token in tokens[len(positional):]:
        key, _, value = token.partition("=")
        if not value:
            raise MergeError(f"{where}: parameter '{key}' has no value")
        parameters[key.lower()] = value
    for key in SIZES + JUNCTION:
        if key not in parameters:
            raise MergeError(f"{where}: transistor has no {key}")
        number(parameters[key], where)
    return {
        "line": line,
        "name": positional[0],
        "drain": positional[1],
        "gate": positional[2],
        "source": positional[3],
        "bulk": positional[4],
        "model": model,
        "parameters": parameters,
    }


def single_finger(device):
    return all(number(device["parameters"].get(key, "1"), device["name"]) == 1 for key in MULTIPLIERS)


def group_key(device):
    """Fingers merge when everything but the junctions and the drain/source order agrees."""
    others = tuple(sorted((key, value) for key, value in device["parameters"].items() if key not in JUNCTION))
    return (device["gate"], frozenset((device["drain"], device["source"])), device["bulk"],
            device["model"].lower(), others)


def merged_line(group):
    """One instance in the first finger's orientation, with junctions averaged per side."""
    first = group[0]
    count = len(group)
    sums = dict.fromkeys(JUNCTION, 0.0)
    for device in group:
        values = {key: number(device["parameters"][key], device["name"]) for key in JUNCTION}
        if device["drain"] != first["drain"]:
            values = {"ad": values["as"], "as": values["ad"], "pd": values["ps"], "ps": values["pd"]}
        for key in JUNCTION:
            sums[key] += values[key]

    junctions = " ".join(f"{key}={sums[key] / count:.6g}" for key in JUNCTION)
    others = " ".join(f"{key}={value}" for key, value in first["parameters"].items() if key not in JUNCTION)

    # Copies made with m share one mismatch draw. The kit divides that draw by sqrt(l*w*mult),
    # so mult must equal m to give the spread of the fingers averaged.
    return (f"{first['name']} {first['drain']} {first['gate']} {first['source']} {first['bulk']} "
            f"{first['model']} {junctions} {others} m={count} mult={count}")


def merge(text):
    """The netlist with its parallel single fingers merged, and the finger and instance counts."""
    lines = logical_lines(text)
    entries = []
    groups = {}
    subcircuits = 0
    inside = False

    for line_number, line in lines:
        where = f"line {line_number}"
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            entries.append(("text", line))
            continue

        keyword = stripped.split()[0].lower()
        if keyword == ".subckt":
            if inside:
                raise MergeError(f"{where}: .subckt inside a subcircuit")
            inside = True
            subcircuits += 1
            entries.append(("text", line))
        elif keyword == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends with no .subckt")
            inside = False
            groups = {}
            entries.append(("text", line))
        elif stripped[0] in "CcRr":
            entries.append(("text", line))
        elif stripped[0] in "Xx":
            if not inside:
                raise MergeError(f"{where}: instance outside a subcircuit")
            device = parse_transistor(line, where)
            if device is None or not single_finger(device):
                entries.append(("text", line))
                continue
            key = group_key(device)
            if key in groups:
                groups[key].append(device)
            else:
                groups[key] = [device]
                entries.append(("group", groups[key]))
        else:
            raise MergeError(f"{where}: cannot read '{stripped}'")

    if inside:
        raise MergeError("netlist ends inside a subcircuit")
    if not subcircuits:
        raise MergeError("netlist has no subcircuit")

    fingers = sum(len(entry[1]) for entry in entries if entry[0] == "group")
    if not fingers:
        raise MergeError("netlist has no single-finger transistors")

    output = []
    instances = 0
    for kind, entry in entries:
        if kind == "text":
            output.append(entry)
        elif len(entry) == 1:
            output.append(entry[0]["line"])
            instances += 1
        else:
            output.append(merged_line(entry))
            instances += 1
    return "\n".join(output) + "\n", fingers, instances


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        merged, fingers, instances = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {argv[1]}: {error}", file=sys.stderr)
        return 1

    with open(argv[2], "w") as handle:
        handle.write(merged)
    print(f"merge_fingers: {fingers} fingers in {instances} instances, written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

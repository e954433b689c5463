import re
import sys

DRIVE = re.compile(r"^(CHB?|RDB?)[0-7]$|^RSB?$")
INPUTS = ("INP", "INN")
BUSES = ("BUSP", "BUSN")
INPUT_LIMIT = 1e-15
BUS_TOLERANCE = 0.1e-15

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CouplingError(ValueError):
    pass


def value_of(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)[fF]?", text)
    if not match:
        raise CouplingError(f"unreadable capacitance {text!r}")
    number, scale = match.groups()
    return float(number) * SCALE.get(scale.lower(), 1.0)


def read(text):
    """Capacitance between each pair of nets of an extracted netlist, keyed by the sorted pair, in F."""
    pairs = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][0] in "Cc":
            continue
        if len(fields) != 4:
            raise CouplingError(f"line {number}: a capacitor needs a name, two nets and a value: {line!r}")
        _, first, second, text_value = fields
        value = value_of(text_value)
        if value < 0:
            raise CouplingError(f"line {number}: negative capacitance {text_value}")
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise CouplingError("no capacitor between two nets")
    return pairs


def load(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CouplingError(f"cannot read {path}: {error.strerror}") from None
    if ".subckt" not in text.lower():
        raise CouplingError(f"{path} holds no subcircuit")
    return read(text)


def between(pairs, first, second):
    return pairs.get(tuple(sorted((first, second))), 0.0)


def drives(pairs):
    return sorted({net for pair in pairs for net in pair if DRIVE.match(net)})


def faults(pairs, input_limit=INPUT_LIMIT, bus_tolerance=BUS_TOLERANCE):
    """Every drive that couples more than input_limit to an input, or unequally to the two buses."""
    found = []
    names = drives(pairs)
    if not names:
        raise CouplingError("no clock, enable or switch drive in the netlist")
    for drive in names:
        for net in INPUTS:
            value = between(pairs, drive, net)
            if value > input_limit:
                found.append(f"{drive} couples {value * 1e15:.3f} fF to {net}")
        plus, minus = (between(pairs, drive, bus) for bus in BUSES)
        if abs(plus - minus) > bus_tolerance:
            found.append(f"{drive} couples {plus * 1e15:.3f} fF to BUSP and {minus * 1e15:.3f} fF to BUSN")
    return found


def table(pairs):
    rows = []
    for drive in drives(pairs):
        values = [between(pairs, drive, net) * 1e15 for net in INPUTS + BUSES]
        rows.append(f"{drive:5s} " + " ".join(f"{value:7.3f}" for value in values) + f" {values[2] - values[3]:+7.3f}")
    return "drive     INP     INN    BUSP    BUSN    P-N\n" + "\n".join(rows)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m olatap.coupling EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        pairs = load(argv[1])
        found = faults(pairs)
    except CouplingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(pairs))
    for line in found:
        print(line)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

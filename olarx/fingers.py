import re
import sys
from pathlib import Path

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
DIFFUSION = ("ad", "pd", "as", "ps")
OTHER_SIDE = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise NetlistError(f"{text!r} is not a number")
    value = float(match.group(1))
    return value * SCALES[match.group(2).lower()] if match.group(2) else value


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


class Transistor:
    def __init__(self, line):
        fields = line.split()
        self.name = fields[0]
        self.drain, self.gate, self.source, self.bulk = fields[1:5]
        self.model = fields[5]
        self.values = {}
        for field in fields[6:]:
            key, equals, value = field.partition("=")
            if not equals or not key or not value:
                raise NetlistError(f"{self.name}: {field!r} is no parameter")
            self.values[key.lower()] = value
        for key in ("w", "l"):
            if key not in self.values:
                raise NetlistError(f"{self.name} has no {key}")
        copies = int(number(self.values.pop("m", "1")))
        self.fingers = int(number(self.values.pop("ng", "1"))) * copies
        if self.fingers < 1:
            raise NetlistError(f"{self.name} has {self.fingers} fingers")
        self.width = number(self.values.pop("w")) * copies
        self.length = self.values.pop("l")
        self.diffusion = {key: number(self.values.pop(key, "0")) * copies for key in DIFFUSION}

    def key(self):
        # fingers of one device share their width, so a wider finger stays a device of its own
        finger = round(self.width / self.fingers * 1e12)
        length = round(number(self.length) * 1e12)
        return (self.model, self.gate, self.bulk, tuple(sorted((self.drain, self.source))), length, finger,
                tuple(sorted(self.values.items())))

    def absorb(self, other):
        swapped = other.drain != self.drain
        self.width += other.width
        self.fingers += other.fingers
        for key, value in other.diffusion.items():
            self.diffusion[OTHER_SIDE[key] if swapped else key] += value

    def line(self):
        # The fingers are written as m copies of one finger, each with its share of the diffusion.
        # The kit's model gives one device of ng fingers a quarter less gate overlap capacitance
        # than the same fingers apart, which moved the tia's loop margins by up to 1.4 degrees.
        share = {key: value / self.fingers for key, value in self.diffusion.items()}
        diffusion = " ".join(f"{key}={share[key] * 1e12:.6g}p" if key[0] == "a" else
                             f"{key}={share[key] * 1e6:.6g}u" for key in DIFFUSION)
        others = "".join(f" {key}={value}" for key, value in self.values.items())
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} {diffusion} "
                f"w={self.width / self.fingers * 1e6:.6g}u l={self.length} ng=1 m={self.fingers}{others}")


def is_transistor(fields):
    return fields[0][0] in "Xx" and len(fields) >= 6 and fields[5].lower() in TRANSISTORS


def merge(text):
    """Merged netlist, and for each subcircuit its transistor count before and after."""
    output, counts = [], {}
    cell, devices, order = None, {}, []
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            if cell is None:
                output.append(line)
            else:
                order.append(line)
            continue
        word = fields[0].lower()
        if word == ".subckt":
            if cell is not None:
                raise NetlistError(f"subcircuit {fields[1] if len(fields) > 1 else ''} opens inside {cell}")
            if len(fields) < 2:
                raise NetlistError(".subckt without a name")
            cell, devices, order = fields[1], {}, []
            counts[cell] = [0, 0]
            output.append(line)
        elif word.startswith(".ends"):
            if cell is None:
                raise NetlistError(".ends outside a subcircuit")
            for item in order:
                output.append(item.line() if isinstance(item, Transistor) else item)
            counts[cell][1] = sum(isinstance(item, Transistor) for item in order)
            cell = None
            output.append(line)
        elif cell is None:
            raise NetlistError(f"{fields[0]} stands outside a subcircuit")
        elif is_transistor(fields):
            device = Transistor(line)
            counts[cell][0] += 1
            # Magic gives a dummy whose drain, gate and source are one net the whole diffusion of
            # that net, which its neighbours already carry. LVS drops such a dummy, and so does the
            # merge, since the doubled junction left the bias's power-down operating point at nan.
            if device.drain == device.gate == device.source:
                continue
            key = device.key()
            if key in devices:
                devices[key].absorb(device)
            else:
                devices[key] = device
                order.append(device)
        elif word[0] in "xcr" and len(fields) >= 3:
            order.append(line)
        else:
            raise NetlistError(f"{line!r} is no element of an extracted netlist")
    if cell is not None:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    if not counts:
        raise NetlistError("no subcircuit")
    if not any(before for before, _ in counts.values()):
        raise NetlistError("no transistor")
    return "\n".join(output) + "\n", counts


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 -m olarx.fingers EXTRACTED MERGED")
    source, target = Path(arguments[0]), Path(arguments[1])
    try:
        text, counts = merge(source.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"{source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* fingers merged by python3 -m olarx.fingers from {source}\n" + text)
    for cell, (before, after) in counts.items():
        print(f"{cell}: {before} transistors merged into {after}")


if __name__ == "__main__":
    main(sys.argv[1:])

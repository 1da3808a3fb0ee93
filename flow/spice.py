import re
import sys
from pathlib import Path

OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

# the d_cosim view's wrapper: inverters from the analog side, buffers to it
INVERTED_INPUTS = ["bias_ok", "cmp_i", "cmp_q"]
CODES = [f"ci{bit}" for bit in range(6)] + [f"cq{bit}" for bit in range(6)]
OUTPUTS = CODES + ["strobe", "cmp_en", "ready"]
PORTS = ["vdd", "vss", "clk", "en"] + INVERTED_INPUTS + OUTPUTS


def fail(message):
    sys.exit(f"spice.py: {message}")


def kit_pins(library):
    text = library.read_text().replace("\n+", " ")
    return {match[1]: match[2].split()
            for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)", text, re.MULTILINE | re.IGNORECASE)}


def port_net(name):
    """The routed netlist's port names, as nets inside the wrapper."""
    bus = re.fullmatch(r"code_([iq])\[(\d)\]", name)
    if bus:
        return f"a_c{bus[1]}{bus[2]}"
    if name in ("strobe", "cmp_en", "ready"):
        return f"a_{name}"
    if name in ("clk", "en", "bias_ok_n", "cmp_i_n", "cmp_q_n"):
        return name
    fail(f"unexpected port {name}")


def instances(verilog):
    text = re.sub(r"//[^\n]*", "", verilog.read_text())
    body = re.search(r"\bmodule\s+trim_logic\b(.*?)\bendmodule\b", text, re.DOTALL)
    if not body:
        fail(f"no module trim_logic in {verilog}")
    body = body[1]
    if re.search(r"\bassign\b", body):
        fail(f"{verilog} has assignments, which this conversion does not map")
    identifier = r"(?:\\\S+|[A-Za-z_][\w$]*)"
    ports = set()
    for declaration in re.finditer(r"\b(input|output)\s+(\[(\d+):(\d+)\]\s*)?(" + identifier + ")\s*;", body):
        if declaration[2]:
            high, low = int(declaration[3]), int(declaration[4])
            ports.update(f"{declaration[5]}[{bit}]" for bit in range(min(high, low), max(high, low) + 1))
        else:
            ports.add(declaration[5])
    statement = re.compile(r"(" + identifier + r")\s+(" + identifier + r")\s*\((.*?)\)\s*;", re.DOTALL)
    connection = re.compile(r"\.(\w+)\s*\(\s*(" + identifier + r"(?:\s*\[\d+\])?)?\s*\)")
    found = []
    for match in statement.finditer(body):
        cell, name, pins = match[1], match[2], match[3]
        if not cell.startswith("sg13g2_"):
            continue
        connections = {}
        for pin in connection.finditer(pins):
            net = re.sub(r"\s+", "", pin[2]) if pin[2] else None
            if net and net.startswith("\\"):
                net = net[1:]
            connections[pin[1]] = net
        found.append((cell, name.lstrip("\\"), connections))
    return ports, found


def spice_name(net, taken, names):
    if net not in names:
        base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
        name = base
        count = 1
        while name in taken:
            count += 1
            name = f"{base}_{count}"
        taken.add(name)
        names[net] = name
    return names[net]


def main(verilog, library, output):
    pins = kit_pins(library)
    ports, cells = instances(verilog)
    if not cells:
        fail(f"no cells in {verilog}")
    expected = {"clk", "en", "bias_ok_n", "cmp_i_n", "cmp_q_n", "strobe", "cmp_en", "ready"}
    expected |= {f"code_{channel}[{bit}]" for channel in "iq" for bit in range(6)}
    if ports != expected:
        fail(f"ports {sorted(ports ^ expected)} differ from the d_cosim view")
    names = {port: port_net(port) for port in ports}
    taken = set(names.values()) | set(PORTS) | {"a_" + output for output in OUTPUTS}
    taken |= {f"{net}_n" for net in INVERTED_INPUTS}

    lines = []
    instances_seen = set()
    for cell, name, connections in cells:
        if cell not in pins:
            fail(f"no subcircuit {cell} in {library}")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin):
                nodes.append(spice_name(connections[pin], taken, names))
            elif pin in OUTPUT_PINS:
                nodes.append(spice_name(f"{name}.{pin}.open", taken, names))
            else:
                fail(f"input {pin} of {name} ({cell}) is not connected")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            fail(f"{name} ({cell}) has pins {sorted(unknown)} that the kit's subcircuit lacks")
        instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        if instance in instances_seen:
            fail(f"two instances map to {instance}")
        instances_seen.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    with open(output, "w") as deck:
        deck.write(f"* written by flow/spice.py from {verilog.name}, the routed netlist of the kit's OpenROAD flow\n")
        deck.write(f".subckt trim_logic {' '.join(PORTS[:11])}\n+ {' '.join(PORTS[11:])}\n\n")
        deck.write("* inputs from the analog side\n")
        for net in INVERTED_INPUTS:
            deck.write(f"x{net}_inverter {net}_n {net} vdd vss sg13g2_inv_1\n")
        deck.write(f"\n* routed logic, {len(lines)} cells\n")
        deck.write("\n".join(lines) + "\n")
        deck.write("\n* output buffers\n")
        for net in OUTPUTS:
            deck.write(f"x{net}_buffer {net} a_{net} vdd vss sg13g2_buf_1\n")
        deck.write("\n.ends\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 flow/spice.py ROUTED.v KIT.spice OUTPUT.spice")
    main(Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]))

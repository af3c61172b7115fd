import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

CELL = "fosgami_core"
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVE_MODELS = {"rppd", "rhigh", "rsil", "cap_cmim"}
FLOAT_OHMS = "1e15"

SCALES = {"": Decimal(1), "m": Decimal("1e-3"), "u": Decimal("1e-6"), "n": Decimal("1e-9"),
          "p": Decimal("1e-12"), "f": Decimal("1e-15"), "a": Decimal("1e-18")}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]?)", re.IGNORECASE)
LENGTHS = ("w", "l", "pd", "ps")
AREAS = ("ad", "as")


class NetlistError(RuntimeError):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match or match[2].lower() not in SCALES:
        raise NetlistError(f"{where}: '{text}' is not a number")
    try:
        return Decimal(match[1]) * SCALES[match[2].lower()]
    except InvalidOperation:
        raise NetlistError(f"{where}: '{text}' is not a number") from None


def shown(value, unit):
    text = format((value / SCALES[unit]).normalize(), "f")
    return text + unit


def logical_lines(text):
    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {line_number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((line_number, line))
    return lines


def schematic_ports(path, cell=CELL):
    for _, line in logical_lines(Path(path).read_text()):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = [field for field in fields[2:] if "=" not in field]
            if not ports:
                raise NetlistError(f"{path}: {cell} has no ports")
            return ports
    raise NetlistError(f"{path}: no .subckt {cell}")


class Device:
    def __init__(self, name, nodes, model, parameters):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.parameters = parameters


def parse(text):
    devices, capacitors = [], []
    for line_number, line in logical_lines(text):
        where = f"line {line_number}"
        line = line.split("$")[0].replace("**FLOATING", "")
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head in (".ends", ".end") or (head == ".subckt" and len(fields) > 1 and fields[1] == CELL):
            continue
        if head.startswith("x"):
            positional = [field for field in fields[1:] if "=" not in field]
            pairs = [field for field in fields[1:] if "=" in field]
            if len(positional) < 3 or fields.index(positional[-1]) > len(positional):
                raise NetlistError(f"{where}: device '{line.strip()}' is not nodes, a model and parameters")
            model = positional[-1]
            nodes = positional[:-1]
            parameters = {}
            for pair in pairs:
                key, _, raw = pair.partition("=")
                parameters[key.lower()] = number(raw, f"{where}: {key}")
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise NetlistError(f"{where}: {model} has {len(nodes)} nodes, 4 expected")
                missing = [key for key in ("w", "l") + AREAS + ("pd", "ps") if key not in parameters]
                if missing:
                    raise NetlistError(f"{where}: {model} without {', '.join(missing)}")
            elif model not in PASSIVE_MODELS:
                raise NetlistError(f"{where}: unknown device model '{model}'")
            devices.append(Device(fields[0], nodes, model, parameters))
        elif head.startswith("c"):
            if len(fields) != 4:
                raise NetlistError(f"{where}: capacitor '{line.strip()}' is not two nodes and a value")
            capacitors.append((fields[0], fields[1], fields[2], number(fields[3], where)))
        else:
            raise NetlistError(f"{where}: unexpected line '{line.strip()}'")
    if not any(device.model in MOS_MODELS for device in devices):
        raise NetlistError("the netlist holds no MOS device")
    return devices, capacitors


def merge(devices):
    """Fingers with the same model, gate, bulk, drain and source in either order, L and finger width become one device."""
    merged, groups = [], {}
    for device in devices:
        if device.model not in MOS_MODELS:
            merged.append(device)
            continue
        drain, gate, source, bulk = device.nodes
        parameters = dict(device.parameters)
        fingers = parameters.pop("ng", Decimal(1))
        width = parameters.pop("w")
        areas = {key: parameters.pop(key) for key in AREAS + ("pd", "ps")}
        rest = tuple(sorted(parameters.items()))
        key = (device.model, frozenset((drain, source)), gate, bulk, width / fingers, rest)

        if key not in groups:
            group = Device(device.name, list(device.nodes), device.model, dict(device.parameters))
            group.parameters.update(w=width, ng=fingers, **areas)
            groups[key] = group
            merged.append(group)
            continue
        group = groups[key]
        if drain != group.nodes[0]:
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        group.parameters["w"] += width
        group.parameters["ng"] += fingers
        for name, value in areas.items():
            group.parameters[name] += value
    return merged


def clean(name, renamed):
    new = name.replace("/", "_")
    if renamed.setdefault(new, name) != name:
        raise NetlistError(f"nets {renamed[new]} and {name} both become {new}")
    return new


def device_line(device, renamed):
    nodes = " ".join(clean(node, renamed) for node in device.nodes)
    if device.model not in MOS_MODELS:
        values = " ".join(f"{key}={shown(value, 'u')}" for key, value in device.parameters.items())
        return f"{device.name} {nodes} {device.model} {values}"
    parameters = device.parameters
    values = [f"w={shown(parameters['w'], 'u')}", f"l={shown(parameters['l'], 'u')}", f"ng={parameters['ng']}"]
    values += [f"{key}={shown(parameters[key], 'p')}" for key in AREAS]
    values += [f"{key}={shown(parameters[key], 'u')}" for key in ("pd", "ps")]
    values += [f"{key}={shown(value, 'u')}" for key, value in parameters.items() if key not in ("w", "l", "ng") + AREAS + ("pd", "ps")]
    # the kit's mos subcircuits take the flag that marks a netlist with drawn areas
    return f"{device.name} {nodes} {device.model} {' '.join(values)} pre_layout=0"


def netlist(text, ports):
    devices, capacitors = parse(text)
    merged = merge(devices)
    renamed = {}
    connected = {clean(node, renamed) for device in devices for node in device.nodes}
    missing = [port for port in ports if port not in connected]
    if missing:
        raise NetlistError(f"ports {', '.join(missing)} reach no device in the extraction")

    lines = [f"* {CELL}, extracted by Magic, parallel fingers merged", f".subckt {CELL} {' '.join(ports)}"]
    lines += [device_line(device, renamed) for device in merged]
    # Magic's order of the capacitors, and of each one's nets, changes at every extraction;
    # sorted, the same layout always gives the same netlist and so the same simulation
    wiring = sorted((*sorted((clean(first, renamed), clean(second, renamed))), value)
                    for _, first, second, value in capacitors)
    floating = []
    for index, (first, second, value) in enumerate(wiring):
        lines.append(f"C{index} {first} {second} {shown(value, 'f')}")
        floating += [node for node in (first, second) if node not in connected and node not in floating]
    # nets that touch only wiring capacitance get a path to vss, so the operating point has no floating node
    lines += [f"Rfloat{index} {node} vss {FLOAT_OHMS}" for index, node in enumerate(floating)]
    lines.append(f".ends {CELL}")

    count = sum(device.model in MOS_MODELS for device in devices)
    kept = sum(device.model in MOS_MODELS for device in merged)
    return "\n".join(lines) + "\n", count, kept


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED SCHEMATIC TARGET", file=sys.stderr)
        return 2
    source, schematic, target = (Path(path) for path in argv)
    try:
        text, count, kept = netlist(source.read_text(), schematic_ports(schematic))
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"{target}: {count} MOS fingers merged into {kept} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

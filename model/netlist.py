"""Device sizes and junction areas of the bitcell, read from its SPICE subcircuits."""
from dataclasses import dataclass
from pathlib import Path

HALF = "bitcell_half"
CELL = "bitcell"
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict


@dataclass(frozen=True)
class Transistor:
    """One latch device: its kit model, polarity (+1 nfet, -1 pfet), sizes, and the terminal
    (d or s) on the storage node."""
    kind: str
    name: str
    model: str
    polarity: int
    sizes: dict
    node_side: str

    def instance_params(self):
        return " ".join(f"{key}={self.sizes[key]:g}" for key in SIZES)


@dataclass(frozen=True)
class Bitcell:
    ports: tuple
    halves: tuple
    storage: tuple
    transistors: dict
    half_ports: tuple = ()


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            found[current] = {"ports": tuple(word.lower() for word in words[2:] if "=" not in word),
                              "instances": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and keyword[0] in "xm":
            found[current]["instances"].append(parse_instance(words))
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return found


def parse_instance(words):
    positional = [word.lower() for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            try:
                params[key.lower()] = float(value)
            except ValueError as error:
                raise NetlistError(f"{words[0]}: {word} is not a number") from error
    if len(positional) < 2:
        raise NetlistError(f"{words[0]}: no nodes or model")
    return Instance(words[0].lower(), tuple(positional[:-1]), positional[-1], params)


def polarity(model):
    if "pfet" in model:
        return -1
    if "nfet" in model:
        return +1
    raise NetlistError(f"{model} is neither an nfet nor a pfet")


def classify(instance, ports):
    """Role of a latch device from the nets on its drain and source."""
    if len(instance.nodes) != 4:
        raise NetlistError(f"{instance.name}: {len(instance.nodes)} nodes, a MOS has 4")
    drain, _, source, _ = instance.nodes
    out, vdda, vss, bitline = ports["out"], ports["vdda"], ports["vss"], ports["bl"]
    if out not in (drain, source):
        return None
    other = source if drain == out else drain
    roles = {vdda: ("pull_up", -1), vss: ("pull_down", +1), bitline: ("access", +1)}
    if other not in roles:
        return None
    kind, expected = roles[other]
    if polarity(instance.model) != expected:
        raise NetlistError(f"{instance.name}: {instance.model} between {out} and {other}")
    missing = [key for key in SIZES if key not in instance.params]
    if missing:
        raise NetlistError(f"{instance.name}: no {', '.join(missing)}")
    return Transistor(kind, instance.name, instance.model, expected,
                      {key: instance.params[key] for key in SIZES}, "d" if drain == out else "s")


def read_bitcell(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error}") from error
    circuits = subcircuits(text)
    for name in (HALF, CELL):
        if name not in circuits:
            raise NetlistError(f"{path}: no subcircuit {name}")

    half = circuits[HALF]
    needed = ("in", "out", "vdda", "vss", "bl", "pwa")
    if any(port not in half["ports"] for port in needed):
        raise NetlistError(f"{HALF} ports {half['ports']} lack one of {needed}")
    ports = {port: port for port in half["ports"]}
    transistors = {}
    for instance in half["instances"]:
        transistor = classify(instance, ports)
        if transistor is None:
            continue
        if transistor.kind in transistors:
            raise NetlistError(f"two {transistor.kind} devices in {HALF}")
        transistors[transistor.kind] = transistor
    for kind in ("pull_up", "pull_down", "access"):
        if kind not in transistors:
            raise NetlistError(f"{HALF} has no {kind} device")

    cell = circuits[CELL]
    halves = [instance for instance in cell["instances"] if instance.model == HALF]
    if len(halves) != 2:
        raise NetlistError(f"{CELL} holds {len(halves)} instances of {HALF}, not 2")
    index_in, index_out = half["ports"].index("in"), half["ports"].index("out")
    first, second = halves
    if (first.nodes[index_in], first.nodes[index_out]) != (second.nodes[index_out], second.nodes[index_in]):
        raise NetlistError(f"the halves of {CELL} are not cross-coupled")
    storage = (first.nodes[index_out], second.nodes[index_out])
    return Bitcell(cell["ports"], (first.name, second.name), storage, transistors, half["ports"])

import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)
GEOMETRY = ("ad", "as", "pd", "ps")


class SpiceError(Exception):
    pass


def number(text, where="number"):
    """A SPICE number with its scale suffix (420000u is 0.42). Trailing unit letters after a suffix are refused."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise SpiceError(f"{where}: {text!r} is no SPICE number")
    value = float(match[1])
    return value * SUFFIXES[match[2].lower()] if match[2] else value


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict            # name (lower case) to text, in the order written
    line: int

    @property
    def polarity(self):
        model = self.model.lower()
        if "nfet" in model:
            return "n"
        if "pfet" in model:
            return "p"
        raise SpiceError(f"line {self.line}: {self.name} model {self.model} is neither an nfet nor a pfet")

    def value(self, key):
        if key not in self.params:
            raise SpiceError(f"line {self.line}: {self.name} has no {key}")
        return number(self.params[key], f"line {self.line} {self.name} {key}")

    @property
    def w(self):
        return self.value("w") * self.multiplier

    @property
    def multiplier(self):
        for key in ("m", "mult"):
            if key in self.params:
                return number(self.params[key], f"line {self.line} {self.name} {key}")
        return 1.0

    @property
    def has_geometry(self):
        return any(key in self.params for key in GEOMETRY)


@dataclass
class Capacitor:
    name: str
    first: str
    second: str
    value: float
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    source: str = ""

    @property
    def nets(self):
        found = list(self.ports)
        for device in self.transistors:
            for net in (device.drain, device.gate, device.source, device.body):
                if net not in found:
                    found.append(net)
        for capacitor in self.capacitors:
            for net in (capacitor.first, capacitor.second):
                if net not in found:
                    found.append(net)
        return found


def _lines(text):
    """(line number, logical line) with continuations joined and comments dropped."""
    logical = []
    for number_, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = stripped.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        if stripped.startswith("+"):
            if not logical:
                raise SpiceError(f"line {number_}: continuation with no line before it")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + stripped[1:].strip())
        else:
            logical.append((number_, stripped))
    return logical


def _params(words, where):
    params = {}
    for word in words:
        if "=" not in word:
            raise SpiceError(f"{where}: {word!r} is no name=value parameter")
        key, value = word.split("=", 1)
        if not key or not value:
            raise SpiceError(f"{where}: empty parameter in {word!r}")
        params[key.lower()] = value
    return params


def _join_equals(text):
    """Parameters as single words: 'w = 1' becomes 'w=1'."""
    return re.sub(r"\s*=\s*", "=", text)


def read_text(text, name, where="netlist"):
    """The subcircuit called name from SPICE text. Every element must be a transistor (X or M with four nets and
    a model) or a capacitor; anything else in it is an error, so no device is dropped unseen."""
    found = None
    for line_number, line in _lines(text):
        words = _join_equals(line).split()
        head = words[0].lower()
        spot = f"{where}:{line_number}"
        if head == ".subckt":
            if found is not None and found.source == "open":
                raise SpiceError(f"{spot}: .subckt inside .subckt {found.name}")
            if len(words) >= 2 and words[1] == name:
                if found is not None:
                    raise SpiceError(f"{spot}: subcircuit {name} is defined twice")
                ports = [word for word in words[2:] if "=" not in word]
                found = Subcircuit(name=name, ports=ports, source="open")
            continue
        if found is None or found.source != "open":
            continue
        if head.startswith(".ends"):
            found.source = where
            continue
        if head.startswith("."):
            raise SpiceError(f"{spot}: {words[0]} inside subcircuit {name} is not read")
        kind = head[0]
        if kind in ("x", "m"):
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) != 5:
                raise SpiceError(f"{spot}: {words[0]} must have four nets and a model, has {nets}")
            found.transistors.append(Transistor(name=words[0], drain=nets[0], gate=nets[1], source=nets[2], body=nets[3],
                                                model=nets[4], params=_params([w for w in words[1:] if "=" in w], spot),
                                                line=line_number))
        elif kind == "c":
            if len(words) != 4:
                raise SpiceError(f"{spot}: capacitor {words[0]} must be 'name net net value'")
            found.capacitors.append(Capacitor(words[0], words[1], words[2], number(words[3], spot), line_number))
        else:
            raise SpiceError(f"{spot}: element {words[0]} is neither a transistor nor a capacitor")
    if found is None:
        raise SpiceError(f"{where}: no subcircuit {name}")
    if found.source == "open":
        raise SpiceError(f"{where}: subcircuit {name} has no .ends")
    used = {net for device in found.transistors for net in (device.drain, device.gate, device.source, device.body)}
    used |= {net for capacitor in found.capacitors for net in (capacitor.first, capacitor.second)}
    for port in found.ports:
        if port not in used:
            raise SpiceError(f"{where}: port {port} of {name} connects to nothing")
    return found


def chunks(text):
    """{subcircuit name: its text}, so one subcircuit of a large netlist can be read without scanning it all."""
    found = {}
    name, lines = None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) >= 2:
            name, lines = words[1], []
        if name is not None:
            lines.append(line)
            if words and words[0].lower().startswith(".ends"):
                found.setdefault(name, "\n".join(lines) + "\n")
                name = None
    return found


def read(path, name):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no netlist {path}")
    return read_text(path.read_text(errors="replace"), name, str(path))

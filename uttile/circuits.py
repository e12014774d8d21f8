"""Circuit descriptions of the leaf cells and the plain SPICE writer."""

import importlib.util
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTH = 0.13


class CircuitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float = LENGTH

    @property
    def bulk(self):
        return "VSS" if self.kind == "nmos" else "VDD"

    @property
    def model(self):
        return MODELS[self.kind]


@dataclass(frozen=True)
class Latch:
    """A latch that passes data to output while enable is high. output_in_loop marks an output that is a node of the
    storage loop, whose load slows the write that the loop must keep."""

    data: str
    enable: str
    output: str
    output_in_loop: bool = False



@dataclass(frozen=True)
class Flop:
    """A flop that takes data on the rising edge of clock, with an optional clear that is active low."""

    data: str
    clock: str
    output: str
    clear: str = None



@dataclass(frozen=True)
class Slice:
    """A flop clocked by the two phases of a macro's spine, with its data on pins that switch together. Links are
    outputs that drive only the next slice."""

    data: tuple
    clock: str
    clock_bar: str
    outputs: tuple
    links: tuple = ()



@dataclass(frozen=True)
class Combinational:
    """One input and outputs that each follow it or its complement, such as "!CK"."""

    input: str
    outputs: tuple


    def sense(self, output):
        function = dict(self.outputs)[output]
        if function == self.input:
            return "positive_unate"
        if function == f"!{self.input}":
            return "negative_unate"
        raise CircuitError(f"output {output} = {function} is neither {self.input} nor its complement")


@dataclass(frozen=True)
class Constant:
    """A cell with no timing arcs: tie outputs with their levels, or none at all for an end cap or a decap."""

    outputs: tuple = ()



@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    function: object = None

    def _add(self, kind, name, drain, gate, source, width, length):
        if any(device.name == name for device in self.devices):
            raise CircuitError(f"{self.name}: device {name} is described twice")
        self.devices.append(Device(name, kind, drain, gate, source, width, length))

    def nmos(self, name, d, g, s, w, l=LENGTH):
        self._add("nmos", name, d, g, s, w, l)

    def pmos(self, name, d, g, s, w, l=LENGTH):
        self._add("pmos", name, d, g, s, w, l)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise CircuitError(f"{self.name} has no device {name}")


def _size(value_um):
    return f"{value_um * 1000:.0f}n"


def write_spice(circuit):
    lines = [
        f"* {circuit.name}: schematic written by uttile.circuits from cells/{circuit.name}/circuit.py",
        f".subckt {circuit.name} {' '.join(circuit.ports)}",
    ]
    for device in circuit.devices:
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
            f"{device.model} w={_size(device.width)} l={_size(device.length)} ng=1 m=1"
        )
    lines += [".ends", ""]
    return "\n".join(lines)


def load(cell_dir):
    """The Circuit that cells/NAME/circuit.py describes."""
    path = Path(cell_dir) / "circuit.py"
    if not path.is_file():
        raise CircuitError(f"{path} is missing")
    spec = importlib.util.spec_from_file_location(f"uttile_cell_{path.parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except SyntaxError as error:
        raise CircuitError(f"{path}:{error.lineno}: {error.msg}") from None
    if not hasattr(module, "circuit"):
        raise CircuitError(f"{path} has no function circuit()")
    circuit = module.circuit()
    if circuit.name != path.parent.name:
        raise CircuitError(f"{path} describes {circuit.name}, not {path.parent.name}")
    return circuit


def clock_driver(name, input_fingers, middle_fingers, output_fingers, nmos, pmos):
    """CLK and CLKB from CK through an input inverter, a middle inverter on the CLKB side, and an output inverter
    on each phase. CLK is two inversions from CK and CLKB three."""
    c = Circuit(name, ports=["CK", "CLK", "CLKB", "VDD", "VSS"])
    c.function = Combinational(input="CK", outputs=(("CLK", "CK"), ("CLKB", "!CK")))

    def inverter(prefix, output, input, fingers):
        for finger in range(1, fingers + 1):
            suffix = f"_{finger}" if fingers > 1 else ""
            c.pmos(f"TP{prefix}{suffix}", d=output, g=input, s="VDD", w=pmos)
            c.nmos(f"TN{prefix}{suffix}", d=output, g=input, s="VSS", w=nmos)

    inverter("1", "ckb", "CK", input_fingers)
    inverter("2", "ck2", "ckb", middle_fingers)
    inverter("3", "CLK", "ckb", output_fingers)
    inverter("4", "CLKB", "ck2", output_fingers)
    return c

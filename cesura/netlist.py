"""Schematic netlists, written by Hdl21 or as plain SPICE."""

import io
from dataclasses import dataclass, field

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple
    params: dict


@dataclass
class Circuit:
    """A flat subcircuit of kit devices."""

    name: str
    ports: list
    devices: list = field(default_factory=list)

    def mim(self, name, top, bottom, width, length):
        # The top plate comes first, as the kit's extraction orders it
        self.devices.append(Device(name, MIM_MODEL, (top, bottom), {"w": width, "l": length}))


def _number(value):
    return f"{value:g}"


def plain_spice(circuit):
    """Write the circuit as a SPICE subcircuit without Hdl21."""
    out = io.StringIO()
    out.write(f"* {circuit.name}: written by cesura (plain SPICE)\n")
    out.write(f".subckt {circuit.name} {' '.join(circuit.ports)}\n")
    for device in circuit.devices:
        params = " ".join(f"{key}={_number(value)}" for key, value in device.params.items())
        out.write(f"x{device.name} {' '.join(device.nodes)} {device.model} {params}\n")
    out.write(".ends\n")
    return out.getvalue()


def hdl21_spice(circuit):
    """Write the circuit through Hdl21 and sky130-hdl21."""
    import hdl21 as h
    import sky130_hdl21 as sky130
    from sky130_hdl21 import primitives

    module = h.Module(name=circuit.name)
    for port in circuit.ports:
        module.add(h.Inout(name=port))
    nets = {port: module.get(port) for port in circuit.ports}
    for device in circuit.devices:
        for node in device.nodes:
            if node not in nets:
                nets[node] = module.add(h.Signal(name=node))
        if device.model != MIM_MODEL:
            raise ValueError(f"no Hdl21 primitive for {device.model}")
        params = sky130.Sky130MimParams(w=device.params["w"], l=device.params["l"])
        top, bottom = (nets[node] for node in device.nodes)
        module.add(primitives.MIM_M3(params)(p=top, n=bottom), name=device.name)
    sky130.compile(module)
    out = io.StringIO()
    h.netlist(module, out, fmt="spice")
    return out.getvalue()


def have_hdl21():
    try:
        import hdl21  # noqa: F401
        import sky130_hdl21  # noqa: F401
    except ImportError:
        return False
    return True


def spice(circuit):
    """Write the schematic, through Hdl21 where it is installed."""
    if have_hdl21():
        return hdl21_spice(circuit)
    return plain_spice(circuit)


def parse_devices(text):
    """Read the device lines of a netlist back as (model, nodes, params)."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    for line in lines:
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = float(value.strip("'\""))
        devices.append((positional[-1], tuple(positional[:-1]), params))
    return devices

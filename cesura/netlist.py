"""Schematic netlists, written by Hdl21 or as plain SPICE."""

import io
import re
from dataclasses import dataclass, field

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
NFET_MODEL = "sky130_fd_pr__nfet_01v8"
PFET_MODEL = "sky130_fd_pr__pfet_01v8"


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

    def mos(self, name, kind, drain, gate, source, body, width, length):
        model = NFET_MODEL if kind == "n" else PFET_MODEL
        self.devices.append(Device(name, model, (drain, gate, source, body),
                                   {"w": width, "l": length}))

    def include(self, sub, prefix, connections):
        """Copy the devices of another circuit, flat, with its ports on the given nets.

        Inner nets and device names take the prefix, so that the written netlist
        holds kit devices only.
        """
        missing = [port for port in sub.ports if port not in connections]
        unknown = [net for net in connections if net not in sub.ports]
        if missing or unknown:
            raise ValueError(f"{prefix}: ports {missing} unconnected, {unknown} not ports of "
                             f"{sub.name}")
        for device in sub.devices:
            nodes = tuple(connections[node] if node in connections else f"{prefix}_{node}"
                          for node in device.nodes)
            self.devices.append(Device(f"{prefix}_{device.name}", device.model, nodes,
                                       dict(device.params)))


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
        terminals = [nets[node] for node in device.nodes]
        if device.model == MIM_MODEL:
            params = sky130.Sky130MimParams(w=device.params["w"], l=device.params["l"])
            top, bottom = terminals
            module.add(primitives.MIM_M3(params)(p=top, n=bottom), name=device.name)
        elif device.model in (NFET_MODEL, PFET_MODEL):
            params = sky130.Sky130MosParams(w=device.params["w"], l=device.params["l"])
            kind = primitives.NMOS_1p8V_STD if device.model == NFET_MODEL else primitives.PMOS_1p8V_STD
            drain, gate, source, body = terminals
            module.add(kind(params)(d=drain, g=gate, s=source, b=body), name=device.name)
        else:
            raise ValueError(f"no Hdl21 primitive for {device.model}")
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


TOKEN = re.compile(r"""(\w+)\s*=\s*('[^']*'|"[^"]*"|\S+)|(\S+)""")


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
        positional, params = [], {}
        for key, value, word in TOKEN.findall(line)[1:]:
            if word:
                positional.append(word)
                continue
            value = value.strip("'\"")
            try:
                params[key.lower()] = float(value)
            except ValueError:
                params[key.lower()] = value
        devices.append((positional[-1], tuple(positional[:-1]), params))
    return devices

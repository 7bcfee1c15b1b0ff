"""Pelgrom estimates from the kit's nfet_01v8 and pfet_01v8 mismatch models."""

import math
import pathlib
import re
import subprocess
from dataclasses import dataclass

from cesura import kit

DEVICE = "sky130_fd_pr__nfet_01v8"
DEVICES = {"n": DEVICE, "p": "sky130_fd_pr__pfet_01v8"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Step the reference current by 1 % each way for gm/ID
STEP = 0.01
SUPPLY = 1.8


class KitError(Exception):
    """The kit's mismatch model is not in the form that the estimate assumes."""


def combined_models(root=None):
    return (pathlib.Path(root) if root else kit.root()) / "libs.tech/combined"


@dataclass(frozen=True)
class VthMismatch:
    """Threshold mismatch of one nfet_01v8 or pfet_01v8 instance, as the kit's model gives it."""

    slope: float      # V um: sigma of delvto times sqrt(w l mult), before the geometry factor
    length: tuple     # (a, b) of the factor's term a / l + b
    width: tuple      # (a, b) of a / w + b
    area: tuple       # (a, b) of a / (w l) + b

    def geometry(self, width, length):
        return ((self.length[0] / length + self.length[1])
                * (self.width[0] / width + self.width[1])
                * (self.area[0] / (width * length) + self.area[1]))

    def finger_sigma(self, width, length):
        """Return sigma(delvto) in V of one finger of width by length (um)."""
        return self.slope * self.geometry(width, length) / math.sqrt(width * length)

    def device_sigma(self, width, length, fingers):
        """Return sigma of the threshold of fingers in parallel, each with its own draw."""
        return self.finger_sigma(width, length) / math.sqrt(fingers)


def read_slope(text, device=DEVICE):
    """Return sw_mm_vth0 of one device from the text of models_global.spice."""
    found = re.findall(rf"^\+?\s*sw_mm_vth0_{device}\s*=\s*({NUMBER})\s*(?:;.*)?$", text, re.M)
    if len(found) != 1:
        raise KitError(f"sw_mm_vth0_{device} found {len(found)} times in the global parameters")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"sw_mm_vth0_{device} = {found[0]} is not a positive slope")
    return value


def subckt_body(text, device=DEVICE):
    """Return the uncommented text of one subcircuit, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"no subcircuit {device} in the model file")
    lines = []
    for line in match.group(0).splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return "\n".join(lines)


def read_vth_mismatch(models_text, slope, device=DEVICE):
    """Return the threshold mismatch of one device from the text of models_fet.spice.

    The nfet scales its draw by the three geometry terms of delvto. The pfet
    adds its draw to delvto after those terms, so its geometry factor is one.
    """
    body = subckt_body(models_text, device)

    # Require one mismatch term in the subcircuit, so that no other parameter varies
    terms = body.count("MC_MM_SWITCH")
    if terms != 1:
        raise KitError(f"{device} has {terms} mismatch terms, the estimate handles one")

    agauss = (rf"sw_mm_vth0_{device}\*mismatch_factor\*MC_MM_SWITCH"
              rf"\*AGAUSS\(0,({NUMBER}),({NUMBER})\)/sqrt\(l\*w\*mult\)")
    term = rf"\(({NUMBER})\*({NUMBER})/{{}}\+({NUMBER})\)"
    terms = term.format("l") + r"\*" + term.format("w") + r"\*" + term.format(r"\(w\*l\)")

    # Take the nfet form first: the draw in swx_vth, scaled by the terms
    draw = re.search(rf"swx_vth\s*=\s*\{{sw_vth0_{device}\+{agauss}\+sw_vth0_{device}_mc\}}",
                     body)
    if draw:
        shift = re.search(r"delvto\s*=\s*\{swx_vth\*" + terms + r"\}", body)
        if not shift:
            raise KitError(f"delvto of {device} is not swx_vth times the three geometry terms")
        numbers = [float(value) for value in shift.groups()]
        pairs = [(numbers[k] * numbers[k + 1], numbers[k + 2]) for k in (0, 3, 6)]
        return VthMismatch(slope * float(draw.group(1)) / float(draw.group(2)), *pairs)

    # Then the pfet form: the draw added to delvto after the terms
    draw = re.search(rf"delvto\s*=\s*\{{\(sw_vth0_{device}\+sw_vth0_{device}_mc\)\*{terms}"
                     rf"\+{agauss}\}}", body)
    if not draw:
        raise KitError(f"the threshold draw of {device} is neither swx_vth scaled by the "
                       "geometry terms nor sw_mm_vth0 * AGAUSS / sqrt(l w mult) added to delvto")
    spread = float(draw.group(10)) / float(draw.group(11))
    return VthMismatch(slope * spread, (0.0, 1.0), (0.0, 1.0), (0.0, 1.0))


def kit_mismatch(kit=None, device=DEVICE):
    """Read the threshold mismatch of one device from the kit's combined models."""
    folder = combined_models(kit) / "continuous"
    slope = read_slope((folder / "models_global.spice").read_text(), device)
    return read_vth_mismatch((folder / "models_fet.spice").read_text(), slope, device)


def pair_fingers(spec):
    a, b = spec.units.count("a"), spec.units.count("b")
    if a != b or a == 0:
        raise ValueError(f"{spec.name}: {a} a units against {b} b units")
    return 2 * a


def pair_sigma_mv(spec, model):
    """Return sigma of the input offset: root two times one side's threshold sigma."""
    side = model.device_sigma(spec.width, spec.length, pair_fingers(spec))
    return math.sqrt(2) * side * 1e3


def mirror_sigma_pct(spec, model, gm_id):
    """Return sigma of the ratio error: gm/ID times both devices' threshold sigmas combined."""
    reference = model.device_sigma(spec.width, spec.length, 2 * spec.units.count("r"))
    output = model.device_sigma(spec.width, spec.length, 2 * spec.units.count("o"))
    return 100 * gm_id * math.hypot(reference, output)


def gm_id_deck(names, netlists, models, current, kinds=None):
    """Return a deck that steps the reference current of every mirror by STEP each way.

    An nfet mirror has its current pushed into d_ref and a pfet mirror its
    current drawn out of d_ref, with its source and well on vdd.
    """
    kinds = kinds or {}
    lines = [f"* mirror gm/ID at {current:g} A", models.rstrip()]
    lines += [f".include {pathlib.Path(netlists, name + '.spice').resolve()}" for name in names]
    lines += [".temp 27", f"Iref 0 sense {current:g}", "Vsense sense 0 0"]
    if "p" in kinds.values():
        lines.append(f"Vdd vdd 0 {SUPPLY}")
    for k, name in enumerate(names):
        if kinds.get(name, "n") == "n":
            lines += [f"F{k} 0 r{k} Vsense 1", f"E{k} o{k} 0 r{k} 0 1", f"X{k} r{k} o{k} 0 {name}"]
        else:
            lines += [f"F{k} r{k} 0 Vsense 1", f"E{k} o{k} 0 r{k} 0 1",
                      f"X{k} r{k} o{k} vdd {name}"]
    low, high = current * (1 - STEP), current * (1 + STEP)
    lines += [".control", f"dc Iref {low:g} {high:g} {high - low:g}"]
    for k, name in enumerate(names):
        lines += [f"let low_{name} = v(r{k})[0]", f"let high_{name} = v(r{k})[1]",
                  f"print low_{name} high_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gm_over_id(names, netlists, folder, current=1e-6, kinds=None):
    """Return {cell: gm/ID in 1/V} of each mirror's reference at current, from the schematics."""
    kinds = kinds or {}
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    deck = folder / "gm_id.sp"
    deck.write_text(gm_id_deck(names, netlists, kit.models("tt"), current, kinds))
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True,
                            cwd=folder)
    (folder / "gm_id.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise KitError(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    values = {}
    for name in names:
        volts = []
        for edge in ("low", "high"):
            match = re.findall(rf"^{edge}_{name}\s*=\s*({NUMBER})\s*$", result.stdout, re.M)
            if len(match) != 1:
                raise KitError(f"{edge}_{name} printed {len(match)} times in {deck}")
            volts.append(float(match[0]))

        # Take the gate drive, which falls with v(d_ref) in a pfet mirror
        rise = volts[1] - volts[0] if kinds.get(name, "n") == "n" else volts[0] - volts[1]
        if not rise > 0:
            raise KitError(f"{name}: gate drive does not rise with the reference current")
        values[name] = math.log((1 + STEP) / (1 - STEP)) / rise
    return values

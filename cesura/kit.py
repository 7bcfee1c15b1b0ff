"""SKY130 model headers for the library's own ngspice decks."""

import os
import pathlib

RESCAP = {"nom": "typical", "low": "low", "high": "high"}

# Settings of the kit's spinit that the models need, and one thread a run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def root():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def models(process="tt", rescap="nom", mismatch=False):
    """Return the lines that load one corner of the combined models, as signoff's decks do."""
    kit = root() / "libs.tech" / "combined"
    if not (kit / "continuous" / f"parameters_fet_{process}.spice").is_file():
        raise FileNotFoundError(f"no {process} corner in {kit}")
    level = RESCAP[rescap]
    lines = [f".param MC_MM_SWITCH={int(mismatch)} MC_PR_SWITCH=0 corner_factor=1 "
             "process_mc_factor=1 mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_{rescap}.spice",
             f".include {kit}/continuous/parameters_cap_{rescap}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{level}__cap_{level}.spice",
              f".include {kit}/rescap/res_{level}__cap_{level}__lin.spice"]
    return "\n".join(lines) + "\n"

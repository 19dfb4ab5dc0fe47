"""Device model set-up"""

import re
from pathlib import Path

from .kits import KitError

SKY130_COMBINED = "sky130A/libs.tech/combined"
IHP_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

# sections of the pruned sky130 library: switches and parameter files
SKY130_SECTIONS = {
    "tt": {"MC_MM_SWITCH": 0, "MC_PR_SWITCH": 0},
    "tt_mm": {"MC_MM_SWITCH": 1, "MC_PR_SWITCH": 0},
}
SKY130_PARAMETERS = ("parameters_fet_tt.spice", "parameters_res_nom.spice",
                     "parameters_cap_nom.spice", "models_global.spice")

SECTIONS = {
    ("sky130hd", "nominal"): "tt",
    ("sky130hd", "mismatch"): "tt_mm",
    ("sg13g2", "nominal"): "mos_tt",
    ("sg13g2", "mismatch"): "mos_tt_mismatch",
}


def model_folder(build):
    return Path(build).resolve() / "models"


def prune_sky130(kit, build):
    """Write a copy of the combined library that holds only the devices the cells use."""
    combined = kit.path(SKY130_COMBINED)
    source = (combined / "continuous" / "models_fet.spice").read_text()
    folder = model_folder(build) / kit.short
    folder.mkdir(parents=True, exist_ok=True)

    # cut the wanted subcircuits out of the fet file
    kept, found, keep = [], set(), False
    for line in source.splitlines():
        match = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            keep = match.group(1) in kit.devices
            if keep:
                found.add(match.group(1))
        if keep:
            kept.append(line)
            if re.match(r"\.ends\b", line, re.IGNORECASE):
                keep = False
    missing = set(kit.devices) - found
    if missing:
        raise KitError(f"devices not in {SKY130_COMBINED}: {', '.join(sorted(missing))}")
    (folder / "models_fet_pruned.spice").write_text("\n".join(kept) + "\n")

    # write one section a mode, as the kit's library does
    lines = [f"* pruned from {SKY130_COMBINED}/sky130.lib.spice by pilot-skew kit stage", ""]
    for section, switches in SKY130_SECTIONS.items():
        lines.append(f".lib {section}")
        for name, value in switches.items():
            lines.append(f".param {name}={value}")
        for name in ("corner_factor", "process_mc_factor", "mismatch_factor"):
            lines.append(f".param {name}=1")
        for name in SKY130_PARAMETERS:
            lines.append(f'.include "{combined / "continuous" / name}"')
        lines.append(f'.include "{folder / "models_fet_pruned.spice"}"')
        lines.append(f".endl {section}")
        lines.append("")
    library = folder / "sky130.lib.spice"
    library.write_text("\n".join(lines))
    return library


def prepare(kit, build):
    if kit.short == "sky130hd":
        return prune_sky130(kit, build)
    return None


def model_lines(kit, build, mode="nominal", full=False):
    """SPICE lines that load the device models of a kit for a mode."""
    try:
        section = SECTIONS[(kit.short, mode)]
    except KeyError:
        raise KitError(f"kit {kit.short} has no variation mode '{mode}'") from None
    if kit.short == "sky130hd":
        if full:
            library = kit.path(SKY130_COMBINED) / "sky130.lib.spice"
        else:
            library = model_folder(build) / kit.short / "sky130.lib.spice"
            if not library.exists():
                raise KitError(f"pruned models missing at {library}: run the kit stage first")
        return f'.lib "{library}" {section}'
    library = kit.path(IHP_MODELS) / "cornerMOSlv.lib"
    return f'.lib "{library}" {section}'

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
    "mc": {"MC_MM_SWITCH": 0, "MC_PR_SWITCH": 1},
    "mc_mm": {"MC_MM_SWITCH": 1, "MC_PR_SWITCH": 1},
}
SKY130_FACTORS = ("corner_factor", "process_mc_factor", "mismatch_factor")
SKY130_PARAMETERS = ("parameters_fet_tt.spice", "parameters_res_nom.spice",
                     "parameters_cap_nom.spice", "models_global.spice")

# The kit's mc section also reads the legacy parameter files, and their
# draws come ahead of the transistors' own. The pruned sections with process
# variation read them too, so that a seed gives the kit's transistor draws.
SKY130_LEGACY = ("parameters/critical.spice", "parameters/montecarlo.spice")

# The kit ships no section with both switches on, so its full form is
# composed from the kit's mc section.
SKY130_COMPOSED = "mc_mm"

# IHP process and mismatch together, composed by the kit stage
IHP_PROCESS = "mos_tt_stat"
IHP_PROCESS_INCLUDES = ("sg13g2_moslv_stat.lib", "sg13g2_moslv_mod.lib")
IHP_COMPOSED = "mos_tt_stat_mismatch"
IHP_COMPOSED_FILE = "cornerMOSlv_stat_mismatch.lib"
IHP_COMPOSED_INCLUDES = ("sg13g2_moslv_stat.lib", "sg13g2_moslv_mismatch.lib",
                         "sg13g2_moslv_mod_mismatch.lib")

# Explicit variables of the response surface. The kit stage writes a copy of
# each kit's mismatch models in which every draw is a subcircuit parameter z
# (default 0) that a deck sets per instance; z = 1 is one sigma of the draw.
VARIABLE_SECTIONS = {("sky130hd", "mismatch"): "tt_mm_z", ("sg13g2", "mismatch"): "mos_tt_mismatch_z"}
SKY130_MISMATCH_DRAW = "MC_MM_SWITCH*AGAUSS(0,1.0,1)"
SKY130_VARIABLES = {"delvto": "zvth"}
IHP_MISMATCH = "mos_tt_mismatch"
IHP_MISMATCH_MODELS = "sg13g2_moslv_mod_mismatch.lib"
IHP_VARIABLE_MODELS = "sg13g2_moslv_mod_mismatch_z.lib"
IHP_VARIABLE_FILE = "cornerMOSlv_variables.lib"
IHP_VARIABLES = {"w": "zw", "l": "zl", "delvto": "zvt", "factuo": "zu"}
VARIABLES = {"sky130hd": SKY130_VARIABLES, "sg13g2": IHP_VARIABLES}

SECTIONS = {
    ("sky130hd", "nominal"): "tt",
    ("sky130hd", "mismatch"): "tt_mm",
    ("sky130hd", "process"): "mc",
    ("sky130hd", "both"): SKY130_COMPOSED,
    ("sg13g2", "nominal"): "mos_tt",
    ("sg13g2", "mismatch"): "mos_tt_mismatch",
    ("sg13g2", "process"): IHP_PROCESS,
    ("sg13g2", "both"): IHP_COMPOSED,
}

LIB_START = re.compile(r"\.lib\s+(\S+)$", re.IGNORECASE)
LIB_END = re.compile(r"\.endl\b", re.IGNORECASE)
INCLUDE = re.compile(r"""\.include\s+["']?([^"'\s]+)["']?$""", re.IGNORECASE)
PARAM = re.compile(r"\.param\s+([A-Za-z_]\w*)\s*=\s*(.*)$", re.IGNORECASE)


def model_folder(build):
    return Path(build).resolve() / "models"


def section_lines(path, name):
    """The statements between .lib NAME and its .endl in a kit library."""
    body, inside, seen = [], False, 0
    for line in Path(path).read_text().splitlines():
        text = line.strip()
        match = LIB_START.match(text)
        if match and match.group(1).lower() == name.lower():
            inside, seen = True, seen + 1
            continue
        if inside and LIB_END.match(text):
            inside = False
            continue
        if inside and text and not text.startswith("*"):
            body.append(text)
    if seen != 1 or inside:
        raise KitError(f"{path}: expected one closed section '{name}', found {seen}")
    return body


def includes_of(body):
    return [match.group(1) for match in map(INCLUDE.match, body) if match]


def params_of(body):
    return {match.group(1): match.group(2).strip() for match in map(PARAM.match, body) if match}


# sky130

def check_sky130_section(kit, section, switches):
    """Refuse a kit section whose switches or parameter files differ from the pruned one."""
    source = f"{SKY130_COMBINED}/sky130.lib.spice"
    body = section_lines(kit.path(source), section)
    wanted = {name: str(value) for name, value in switches.items()}
    wanted.update({name: "1" for name in SKY130_FACTORS})
    found = params_of(body)
    odd = [f"{name}={found.get(name)}" for name, value in wanted.items() if found.get(name) != value]
    files = [f"continuous/{name}" for name in SKY130_PARAMETERS]
    files += list(SKY130_LEGACY) if switches["MC_PR_SWITCH"] else []
    odd += [f"no include of {name}" for name in files if name not in includes_of(body)]
    if odd:
        raise KitError(f"{source}: section {section} differs from the pruned one: {', '.join(odd)}")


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
    (folder / "models_fet_variables.spice").write_text(sky130_variable_text(kept, kit) + "\n")

    # check the kit's own sections
    for section, switches in SKY130_SECTIONS.items():
        if section != SKY130_COMPOSED:
            check_sky130_section(kit, section, switches)

    # write one section a mode, as the kit's library does, then the mismatch
    # section of the explicit variables
    sections = [(section, switches, "models_fet_pruned.spice") for section, switches in SKY130_SECTIONS.items()]
    sections.append((VARIABLE_SECTIONS[(kit.short, "mismatch")], SKY130_SECTIONS["tt_mm"],
                     "models_fet_variables.spice"))
    lines = [f"* pruned from {SKY130_COMBINED}/sky130.lib.spice by pilot-skew kit stage", ""]
    for section, switches, fets in sections:
        lines.append(f".lib {section}")
        for name, value in switches.items():
            lines.append(f".param {name}={value}")
        for name in SKY130_FACTORS:
            lines.append(f".param {name}=1")
        for name in SKY130_PARAMETERS:
            lines.append(f'.include "{combined / "continuous" / name}"')
        lines.append(f'.include "{folder / fets}"')
        if switches["MC_PR_SWITCH"]:
            lines += [f'.include "{kit.path(f"{SKY130_COMBINED}/{name}")}"' for name in SKY130_LEGACY]
        lines.append(f".endl {section}")
        lines.append("")
    library = folder / "sky130.lib.spice"
    library.write_text("\n".join(lines))
    return library


def sky130_variable_text(lines, kit):
    """The pruned fet models with each device's mismatch draw made the parameter zvth."""
    (variable,) = SKY130_VARIABLES.values()
    result, replaced = [], 0
    for line in lines:
        if re.match(r"\.subckt\s", line, re.IGNORECASE):
            line = f"{line.rstrip()} {variable}=0"
        elif not line.startswith("*") and SKY130_MISMATCH_DRAW in line:
            replaced += line.count(SKY130_MISMATCH_DRAW)
            line = line.replace(SKY130_MISMATCH_DRAW, f"MC_MM_SWITCH*{variable}")
        result.append(line)
    if replaced != len(kit.devices):
        raise KitError(f"{SKY130_COMBINED}/continuous/models_fet.spice: found {replaced} mismatch "
                       f"draws '{SKY130_MISMATCH_DRAW}' in {len(kit.devices)} devices, expected one each")
    return "\n".join(result)


def sky130_full_composed(kit):
    """The kit's mc section with the mismatch switch on, every include made absolute."""
    source = f"{SKY130_COMBINED}/sky130.lib.spice"
    body = section_lines(kit.path(source), "mc")
    switches = {name.upper(): value for name, value in params_of(body).items()
                if name.upper() in SKY130_SECTIONS[SKY130_COMPOSED]}
    if switches != {"MC_MM_SWITCH": "0", "MC_PR_SWITCH": "1"}:
        raise KitError(f"{source}: section mc sets switches {switches}, "
                       f"expected MC_MM_SWITCH=0 and MC_PR_SWITCH=1")

    # switch mismatch on and make includes absolute
    lines = [f"* {source} mc with MC_MM_SWITCH=1"]
    for text in body:
        param, include = PARAM.match(text), INCLUDE.match(text)
        if param and param.group(1).upper() == "MC_MM_SWITCH":
            text = f".param {param.group(1)}=1"
        elif include:
            text = f'.include "{kit.path(f"{SKY130_COMBINED}/{include.group(1)}")}"'
        lines.append(text)
    return "\n".join(lines)


# IHP

def ihp_composed_lines(body, models):
    """Section lines for process and mismatch together, from the kit's mos_tt_stat statements."""
    source = f"{IHP_MODELS}/cornerMOSlv.lib section {IHP_PROCESS}"

    # keep the nominal and svaricap lines
    params, names = [], []
    for text in body:
        param = PARAM.match(text)
        if param and (param.group(1).endswith("_norm") or "_svaricap_" in param.group(1)):
            params.append(text)
            names.append(param.group(1))
        elif not INCLUDE.match(text):
            raise KitError(f"{source}: unexpected statement '{text}'")

    # refuse a section whose shape has changed
    for device in ("nmos", "pmos"):
        if not any(name.startswith(f"sg13g2_lv_{device}_") for name in names):
            raise KitError(f"{source}: no {device} _norm parameters")
    if not any("_svaricap_" in name for name in names):
        raise KitError(f"{source}: no svaricap parameters")
    includes = tuple(includes_of(body))
    if includes != IHP_PROCESS_INCLUDES:
        raise KitError(f"{source}: includes {', '.join(includes) or 'nothing'}, "
                       f"expected {', '.join(IHP_PROCESS_INCLUDES)}")

    # add the mismatch parameters and subcircuits to the process draws
    lines = [f".lib {IHP_COMPOSED}"] + params
    lines += [f'.include "{Path(models) / name}"' for name in IHP_COMPOSED_INCLUDES]
    lines.append(f".endl {IHP_COMPOSED}")
    return lines


def compose_ihp(kit, build):
    """Write the IHP library section that draws process and mismatch together."""
    models = kit.path(IHP_MODELS)

    # check the kit's files and read its process section
    for name in IHP_COMPOSED_INCLUDES:
        kit.path(f"{IHP_MODELS}/{name}")
    body = section_lines(models / "cornerMOSlv.lib", IHP_PROCESS)
    lines = [f"* composed from {IHP_MODELS}/cornerMOSlv.lib {IHP_PROCESS} "
             f"by pilot-skew kit stage", ""]
    lines += ihp_composed_lines(body, models)

    # write the library into the build
    folder = model_folder(build) / kit.short
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / IHP_COMPOSED_FILE
    library.write_text("\n".join(lines) + "\n")
    return library


def agauss_as_variable(line, variable):
    """Turn agauss(nominal, sigma, n) on a line into (nominal + (sigma) * variable)."""
    start = line.lower().index("agauss(")
    depth, position = 0, start + len("agauss")
    for position in range(start + len("agauss"), len(line)):
        depth += {"(": 1, ")": -1}.get(line[position], 0)
        if depth == 0:
            break
    if depth != 0:
        raise KitError(f"agauss without its closing parenthesis: {line.strip()}")
    inner = line[start + len("agauss("):position]

    # split the arguments at the commas outside parentheses
    arguments, depth, begin = [], 0, 0
    for index, character in enumerate(inner):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == "," and depth == 0:
            arguments.append(inner[begin:index].strip())
            begin = index + 1
    arguments.append(inner[begin:].strip())
    if len(arguments) != 3:
        raise KitError(f"agauss with {len(arguments)} arguments: {line.strip()}")
    return f"{line[:start]}({arguments[0]}+({arguments[1]})*{variable}){line[position + 1:]}"


def ihp_variable_text(kit):
    """The kit's mismatch subcircuits with each agauss draw made an instance parameter z."""
    models = kit.path(IHP_MODELS)
    source = models / IHP_MISMATCH_MODELS
    result, device, header, seen = [], None, False, {}
    for line in source.read_text().splitlines():
        text = line.strip()
        subckt, include = re.match(r"\.subckt\s+(\S+)", text, re.IGNORECASE), INCLUDE.match(text)
        if subckt:
            device = subckt.group(1) if subckt.group(1) in kit.devices else None
            header = device is not None
        elif re.match(r"\.ends\b", text, re.IGNORECASE):
            device = None
        elif header and text.startswith("+"):
            line = f"{line.rstrip()} " + " ".join(f"{variable}=0" for variable in IHP_VARIABLES.values())
            header = False
        elif include:
            line = f'.include "{models / include.group(1)}"'
        elif device and "agauss(" in text.lower():
            name = re.match(r"\+\s*(\w+)\s*=", text)
            if not name or name.group(1) not in IHP_VARIABLES:
                raise KitError(f"{source}: an agauss draw of an unknown parameter: {text}")
            line = agauss_as_variable(line, IHP_VARIABLES[name.group(1)])
            if "agauss(" in line.lower():
                raise KitError(f"{source}: a second agauss draw on one line: {text}")
            seen.setdefault(device, set()).add(name.group(1))
        result.append(line)

    # every device must have drawn each of the four parameters
    for device in kit.devices:
        missing = set(IHP_VARIABLES) - seen.get(device, set())
        if missing:
            raise KitError(f"{source}: {device} draws no {', '.join(sorted(missing))}")
    return "\n".join(result)


def write_ihp_variables(kit, build):
    """Write the derived mismatch models and their library section."""
    models = kit.path(IHP_MODELS)
    folder = model_folder(build) / kit.short
    folder.mkdir(parents=True, exist_ok=True)
    derived = folder / IHP_VARIABLE_MODELS
    derived.write_text(ihp_variable_text(kit) + "\n")

    # take the kit's mismatch section with the derived subcircuits
    source = f"{IHP_MODELS}/cornerMOSlv.lib section {IHP_MISMATCH}"
    section = VARIABLE_SECTIONS[(kit.short, "mismatch")]
    lines = [f"* {source} with explicit mismatch variables, by pilot-skew kit stage", "",
             f".lib {section}"]
    for text in section_lines(models / "cornerMOSlv.lib", IHP_MISMATCH):
        include = INCLUDE.match(text)
        if include and include.group(1) == IHP_MISMATCH_MODELS:
            text = f'.include "{derived}"'
        elif include and include.group(1) == "sg13g2_moslv_mismatch.lib":
            text = f'.include "{models / include.group(1)}"'
        elif include or not PARAM.match(text):
            raise KitError(f"{source}: unexpected statement '{text}'")
        lines.append(text)
    lines.append(f".endl {section}")
    library = folder / IHP_VARIABLE_FILE
    library.write_text("\n".join(lines) + "\n")
    return library


# Model lines

def prepare(kit, build):
    if kit.short == "sky130hd":
        return prune_sky130(kit, build)
    write_ihp_variables(kit, build)
    return compose_ihp(kit, build)


def model_lines(kit, build, mode="nominal", full=False, variables=False):
    """SPICE lines that load the device models of a kit for a mode.

    With variables the mode's draws are the instance parameters of VARIABLES.
    """
    if variables:
        try:
            section = VARIABLE_SECTIONS[(kit.short, mode)]
        except KeyError:
            raise KitError(f"kit {kit.short} has no explicit variables for mode '{mode}'") from None
        if kit.short == "sky130hd":
            library = model_folder(build) / kit.short / "sky130.lib.spice"
        else:
            library = model_folder(build) / kit.short / IHP_VARIABLE_FILE
        if not library.exists():
            raise KitError(f"models with explicit variables missing at {library}: run the kit stage first")
        return f'.lib "{library}" {section}'
    try:
        section = SECTIONS[(kit.short, mode)]
    except KeyError:
        raise KitError(f"kit {kit.short} has no variation mode '{mode}'") from None

    # load sky130 from the pruned copy or the kit
    if kit.short == "sky130hd":
        if full and section == SKY130_COMPOSED:
            return sky130_full_composed(kit)
        if full:
            library = kit.path(SKY130_COMBINED) / "sky130.lib.spice"
        else:
            library = model_folder(build) / kit.short / "sky130.lib.spice"
            if not library.exists():
                raise KitError(f"pruned models missing at {library}: run the kit stage first")
        return f'.lib "{library}" {section}'

    # load IHP from the kit or the composed file
    if section == IHP_COMPOSED:
        library = model_folder(build) / kit.short / IHP_COMPOSED_FILE
        if not library.exists():
            raise KitError(f"composed {mode} models missing at {library}: run the kit stage first")
        return f'.lib "{library}" {section}'
    library = kit.path(IHP_MODELS) / "cornerMOSlv.lib"
    return f'.lib "{library}" {section}'

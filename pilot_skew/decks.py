"""SPICE deck templates"""

from pathlib import Path

import jinja2

DECKS = Path(__file__).resolve().parent.parent / "decks"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(DECKS)),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


def render(template, **values):
    return _environment.get_template(template).render(**values)


def subckt_text(cell):
    """The cell's subcircuit as the netlist reader holds it."""
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} "
                     f"{device.bulk} {device.model} {params}".rstrip())
    lines.append(".ends")
    return "\n".join(lines)


def supply_levels(kit, cell):
    levels = []
    for pin in cell.ports:
        kind = kit.supplies.get(pin)
        if kind in ("primary_power", "nwell"):
            levels.append((pin, kit.vdd))
        elif kind in ("primary_ground", "pwell"):
            levels.append((pin, 0.0))
    return levels


def seconds(value):
    return f"{value:.6g}"

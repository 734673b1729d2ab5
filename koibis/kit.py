"""What koibis reads from the kit."""

from __future__ import annotations

import os
import re
from pathlib import Path

from .liberty import Group, LibertyError, parse_liberty, read_number
from .model import COLUMNS, Corner


class KitError(RuntimeError):
    """A kit file is missing or does not hold what koibis reads from it."""


# The io Liberty corner of each IBIS column, and its device section in cornerMOShv, cornerMOSlv and cornerDIO.
# Supplies, temperature and thresholds are read from the Liberty header, never written here.
LIBERTY_CORNERS = {
    "typ": ("typ_1p2V_3p3V_25C", "tt"),
    "min": ("slow_1p08V_3p0V_125C", "ss"),
    "max": ("fast_1p32V_3p6V_m40C", "ff"),
}
RESISTOR_SECTION = "res_typ"
KIT = "ihp-sg13g2"

HEADER_ATTRIBUTES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_fall",
)


def pdk_root() -> Path:
    """The kit's folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it names the folder that holds ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{path} is not a folder: PDK_ROOT does not hold the {KIT} kit")
    return path


def _existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"{what} is missing: {path}")
    return path


def liberty_path(column: str) -> Path:
    name, _ = LIBERTY_CORNERS[column]
    return _existing(pdk_root() / "libs.ref/sg13g2_io/lib" / f"sg13g2_io_{name}.lib", "the io Liberty")


def netlist_path() -> Path:
    return _existing(pdk_root() / "libs.ref/sg13g2_io/spice/sg13g2_io.spi", "the io netlist")


def models_dir() -> Path:
    path = pdk_root() / "libs.tech/ngspice/models"
    for name in ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerDIO.lib", "cornerRES.lib", "diodes.lib"):
        _existing(path / name, "a model file")
    return path


def spiceinit_path() -> Path:
    return _existing(pdk_root() / "libs.tech/ngspice/.spiceinit", "the kit's .spiceinit")


def model_lines(process: str) -> list[str]:
    """The .lib lines that load one corner's devices, the sections that signoff loads for tt, ss and ff."""
    folder = models_dir()
    return [
        f".lib {folder}/cornerMOSlv.lib mos_{process}",
        f".lib {folder}/cornerMOShv.lib mos_{process}",
        f".lib {folder}/cornerDIO.lib dio_{process}",
        f".lib {folder}/cornerRES.lib {RESISTOR_SECTION}",
    ]


def corner_models(corner: Corner) -> str:
    """The model lines of a corner's devices and its temperature, as every deck of that corner starts."""
    return "\n".join([*model_lines(corner.process), f".temp {corner.temp:g}"])


def read_header(path: Path, column: str) -> Corner:
    """One corner from the header of one io Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"the io Liberty is missing: {path}")
    try:
        return _corner(parse_liberty(path), column)
    except LibertyError as error:
        raise KitError(str(error)) from None


def _corner(library: Group, column: str) -> Corner:
    # Check the library name
    name, process = LIBERTY_CORNERS[column]
    if library.name != f"sg13g2_io_{name}":
        raise KitError(f"{library.where()}: library is {library.name}, not sg13g2_io_{name}")

    # Read the supplies
    voltages = {item.values[0]: read_number(item.values[1], f"voltage_map({item.values[0]})", library.path, item.line)
                for item in library.attributes if item.name == "voltage_map" and len(item.values) == 2}
    for rail in ("vdd", "iovdd"):
        if rail not in voltages:
            raise KitError(f"{library.path}: the header has no voltage_map of {rail}")

    # Read temperature, input levels and thresholds
    groups = {}
    for kind, group_name in (("operating_conditions", None), ("input_voltage", "pad")):
        found = library.children(kind, group_name)
        if not found:
            raise KitError(f"{library.path}: the header has no group {kind}{f' ({group_name})' if group_name else ''}")
        groups[kind] = found[0]
    return Corner(
        column=column,
        liberty=name,
        process=process,
        vdd=voltages["vdd"],
        iovdd=voltages["iovdd"],
        temp=groups["operating_conditions"].number("temperature"),
        vil=groups["input_voltage"].number("vil"),
        vih=groups["input_voltage"].number("vih"),
        **{attribute: library.number(attribute) for attribute in HEADER_ATTRIBUTES},
    )


def corners(columns=COLUMNS) -> dict[str, Corner]:
    return {column: read_header(liberty_path(column), column) for column in columns}


def standin_diodes(text: str | None = None) -> str:
    """The darea stand-in: the kit's darea without nbv as darea_standin, and the kit's dantenna using it."""
    # ngspice 45 aborts every output pad's transient at the gate antenna diode. darea's nbv = 48.9 puts the edge of
    # its breakdown region above 0 V, so the model jumps where the junction crosses 0 V. Transient decks include the
    # stand-in ahead of any kit model line, because ngspice keeps the first dantenna.
    source = models_dir() / "diodes.lib"
    text = source.read_text() if text is None else text

    # Drop nbv from darea
    model = re.search(r"^\.MODEL\s+darea\s+D\s*\((.*)\)\s*$", text, flags=re.M | re.I)
    if not model:
        raise KitError(f"{source}: no .MODEL darea line")
    parameters, removed = re.subn(r"\s+nbv\s*=\s*[-+0-9.eE]+", "", model.group(1))
    if removed != 1:
        raise KitError(f"{source}: darea holds {removed} nbv parameters, not one")

    # Point dantenna at the stand-in
    block = re.search(r"^\.subckt\s+dantenna\b.*?^\.ends\s+dantenna\b[^\n]*", text, flags=re.M | re.S | re.I)
    if not block:
        raise KitError(f"{source}: no .subckt dantenna")
    body, used = re.subn(r"(?m)^(D\w*\s+\S+\s+\S+\s+)darea\b", r"\1darea_standin", block.group(0))
    if used != 1:
        raise KitError(f"{source}: dantenna uses darea {used} times, not once")

    return (
        "* koibis: darea stand-in, made at run time from the kit's diodes.lib with nbv removed\n"
        f".MODEL darea_standin D ({parameters.strip()})\n{body}\n"
    )


def standin_netlist(netlist: str | None = None, diodes: str | None = None) -> str:
    """The io netlist with every dantenna instance on dantenna_standin, and that subcircuit and its model appended."""
    # signoff's decks load the kit's model sections ahead of a cell netlist, so a stand-in under the kit's own name
    # would be ignored there. Renamed, it is the only definition the instances can reach.
    source = netlist_path()
    text = source.read_text() if netlist is None else netlist
    renamed, instances = re.subn(r"(?im)^(X\S*(?:\s+(?!dantenna\b)[^\s=]+)+\s+)dantenna(?=\s)", r"\1dantenna_standin",
                                 text)
    if instances == 0:
        raise KitError(f"{source}: no instance of dantenna")
    if re.search(r"(?im)^X.*\sdantenna(\s|$)", renamed):
        raise KitError(f"{source}: a dantenna instance is left on the kit's subcircuit")

    standin = standin_diodes(diodes)
    standin = re.sub(r"(?im)^(\.subckt\s+)dantenna\b", r"\1dantenna_standin", standin)
    standin = re.sub(r"(?im)^(\.ends\s+)dantenna\b", r"\1dantenna_standin", standin)
    # Tie sub! as every koibis deck does, since rppd's body in sg13g2_SecondaryProtection floats otherwise
    return (
        f"* koibis: {source.name} with each dantenna instance on dantenna_standin and sub! tied to 0 V, made at run "
        "time for signoff's decks\n" + renamed.rstrip("\n") + "\n\n" + standin
        + "\n.global sub!\nvsub_tie sub! 0 0\n"
    )

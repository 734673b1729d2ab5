"""What koibis reads from the kit."""

from __future__ import annotations

import os
import re
from pathlib import Path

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


def _strip_comments(text: str) -> str:
    # Each comment keeps its newlines, so that an error can still name its line.
    return re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)


def _simple(text: str, name: str, path: Path, offset: int = 0, whole: str | None = None) -> float:
    """One 'name : value;' attribute of a header or a group. The offset places the group in the whole header."""
    whole = text if whole is None else whole
    found = list(re.finditer(rf"^\s*{name}\s*:\s*([^;\n]*);", text, flags=re.M))
    if len(found) != 1:
        raise KitError(f"{path}: the header holds {len(found)} '{name}' attributes, not one")
    return _number(found[0].group(1), name, path, whole.count("\n", 0, offset + found[0].start(1)) + 1)


def _number(word: str, name: str, path: Path, line: int) -> float:
    try:
        return float(word.strip().strip('"'))
    except ValueError:
        raise KitError(f"{path}:{line}: {name} is {word.strip()!r}, not a number") from None


def _line_of(text: str, index: int) -> int:
    return text.count("\n", 0, index) + 1


def _group(text: str, head: str, path: Path) -> tuple[str, int]:
    """The body of the first group 'head { ... }' and its offset in text."""
    match = re.search(rf"^\s*{head}\s*\{{(.*?)\}}", text, flags=re.M | re.S)
    if not match:
        raise KitError(f"{path}: the header has no group '{head}'")
    return match.group(1), match.start(1)


def read_header(path: Path, column: str) -> Corner:
    """One corner from the header of one io Liberty file: everything before the first cell."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"the io Liberty is missing: {path}")

    # Cut the header
    text = _strip_comments(path.read_text(errors="replace"))
    cell = re.search(r"^\s*cell\s*\(", text, flags=re.M)
    header = text[: cell.start()] if cell else text

    # Check the library name
    name, process = LIBERTY_CORNERS[column]
    library = re.search(r"^\s*library\s*\(\s*([^)\s]+)\s*\)", header, flags=re.M)
    if not library:
        raise KitError(f"{path}: no library group in the header")
    if library.group(1) != f"sg13g2_io_{name}":
        line = _line_of(header, library.start(1))
        raise KitError(f"{path}:{line}: library is {library.group(1)}, not sg13g2_io_{name}")

    # Read the supplies
    voltages = {}
    for match in re.finditer(r"^\s*voltage_map\s*\(\s*(\w+)\s*,\s*([^)]*)\)\s*;", header, flags=re.M):
        voltages[match.group(1)] = _number(match.group(2), f"voltage_map({match.group(1)})", path,
                                           _line_of(header, match.start(2)))
    for rail in ("vdd", "iovdd"):
        if rail not in voltages:
            raise KitError(f"{path}: the header has no voltage_map of {rail}")

    # Read temperature, input levels and thresholds
    conditions, at = _group(header, r"operating_conditions\s*\([^)]*\)", path)
    temperature = _simple(conditions, "temperature", path, at, header)
    pad_input, pad_at = _group(header, r"input_voltage\s*\(\s*pad\s*\)", path)
    values = {attribute: _simple(header, attribute, path) for attribute in HEADER_ATTRIBUTES}
    return Corner(
        column=column,
        liberty=name,
        process=process,
        vdd=voltages["vdd"],
        iovdd=voltages["iovdd"],
        temp=temperature,
        vil=_simple(pad_input, "vil", path, pad_at, header),
        vih=_simple(pad_input, "vih", path, pad_at, header),
        **values,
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

"""Rules of the koibis IBIS files."""

from __future__ import annotations

import math
import numbers
import re
from dataclasses import dataclass

# Write IBIS 6.0, because [C Comp Corner] needs a version that defines it. The ibis-macro thread "C_comp, C_comp_*,
# C_comp*, [C Comp Corner]" (September 2015) quotes its rules from the IBIS 6.0 text. Whether 5.1 defines it already is
# open, since the IBIS reflector thread "BIRD 140 and Model Corner C_comp BIRD Discussion" (September 2011) counts a
# C_comp corner BIRD among those slated for 5.1 and IBIS golden parser bug report 203 shows it under [IBIS Ver] 5.1.
IBIS_VERSION = "6.0"

# Hold to the IBIS limits
MAX_LINE = 120
MAX_ROWS = 100  # rows of an I-V table
MAX_NAME = 40  # a [Model] name and a file base name

# Cap the V-t tables, a koibis rule
MAX_WAVE_ROWS = 150
MAX_WAVEFORMS = 100  # rising and falling together, a model

# Name the keywords
TABLE_ORDER = ("Pulldown", "Pullup", "GND Clamp", "POWER Clamp")  # in the order a [Model] lists them
DRIVER_TABLES = ("Pulldown", "Pullup")
WAVE_KEYWORDS = {"rising": "Rising Waveform", "falling": "Falling Waveform"}
WAVEFORMS = {keyword: edge for edge, keyword in WAVE_KEYWORDS.items()}
THRESHOLDS = ("Vinl", "Vinh")
DRIVER_SUBPARAMETERS = ("Vmeas", "Vref", "Rref", "Cref")
RAMP_EDGES = ("dV/dt_r", "dV/dt_f")
SCHEDULE_COLUMNS = ("Rise_on_dly", "Rise_off_dly", "Fall_on_dly", "Fall_off_dly")  # in the order of model.DELAYS
EXTERNAL_KEYWORDS = ("External Model", "End External Model")
D_PORTS = ("D_drive", "D_enable")  # the digital ports of [External Model] that koibis drives, in written order

# Name the dialect of the subcircuits
# "Language SPICE" names Berkeley SPICE 3F5, but the subcircuits use ngspice's own syntax, so a model with an
# [External Model] must say so in a note of [Notes].
DIALECT = "ngspice"

# Name the writer's own [Notes] lines
# A model's own note must not start like one of these, or the reader could not tell them apart.
VARIANT_NOTE = "Variant: "
CORNERS_NOTE = "Corners: "
COMMAND_NOTE = "Command: "
OWN_NOTES = (VARIANT_NOTE, CORNERS_NOTE, COMMAND_NOTE)


@dataclass(frozen=True)
class Carries:
    """What the [Model] of one Model_type holds."""

    enable: bool  # Enable Active-High
    thresholds: bool  # Vinl and Vinh, in [Model] and [Model Spec]
    driver: bool  # Vmeas, Vref, Rref, Cref, [Pulldown], [Pullup], [Ramp] and the waveforms

    @property
    def subparameters(self) -> set[str]:
        """The [Model] subparameters beyond Model_type, Polarity and C_comp."""
        names = set()
        if self.enable:
            names.add("Enable")
        if self.thresholds:
            names |= set(THRESHOLDS)
        if self.driver:
            names |= set(DRIVER_SUBPARAMETERS)
        return names


CARRIES = {
    "Input": Carries(enable=False, thresholds=True, driver=False),
    "Output": Carries(enable=False, thresholds=False, driver=True),
    "3-state": Carries(enable=True, thresholds=False, driver=True),
    "I/O": Carries(enable=True, thresholds=True, driver=True),
}
MODEL_TYPES = tuple(CARRIES)

# Characters IBIS allows in a file name (lower case only before IBIS 7.0)
_FILE_CHARS = re.compile(r"[a-z0-9_^$~!#%&\-{}()@'`]+")

# Read scale letters and units
SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
UNITS = {"V": ("V",), "A": ("A",), "F": ("F",), "H": ("H",), "s": ("s",), "ohm": ("ohm", "Ohm")}
_NUMBER = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+))(?:([eE][+-]?\d+)|([TGMkmunpf]))?([A-Za-z]*)")


def version(text: str) -> tuple[int, int] | None:
    """An [IBIS Ver] as (major, minor), or None for text that is not a version."""
    match = re.fullmatch(r"(\d+)\.(\d+)", text)
    return None if match is None else (int(match.group(1)), int(match.group(2)))


def c_comp_by_value(c_comp: dict[str, float | None]) -> tuple[float | None, float | None, float | None]:
    """The C_comp row of [Model] from each corner's own value: typ's own, then the smallest and the largest value.

    With no min or max corner measured, min and max are NA.
    """
    values = [value for value in c_comp.values() if value is not None]
    if c_comp.get("typ") is None or len(values) == 1:
        return c_comp.get("typ"), None, None
    return c_comp["typ"], min(values), max(values)


def file_name(pad: str) -> str:
    """The IBIS file name of a pad: lower case, as IBIS wants, with the .ibs extension."""
    base = pad.lower()
    if not _FILE_CHARS.fullmatch(base):
        raise ValueError(f"pad {pad!r}: its lower-case name holds a character IBIS does not allow in a file name")
    if len(base) > MAX_NAME:
        raise ValueError(f"pad {pad!r}: file base name of {len(base)} characters, IBIS allows {MAX_NAME}")
    return base + ".ibs"


def check_subckt_file_name(name: str) -> None:
    """Raise ValueError unless name suits a subcircuit file of [External Model]: lower case, ending .sp."""
    base = name.removesuffix(".sp")
    if base == name or not _FILE_CHARS.fullmatch(base):
        raise ValueError(f"subcircuit file {name!r}: IBIS wants a lower-case name ending .sp")
    if len(base) > MAX_NAME:
        raise ValueError(f"subcircuit file {name!r}: base name of {len(base)} characters, IBIS allows {MAX_NAME}")


def names_dialect(notes: list[str]) -> bool:
    return any(DIALECT in note for note in notes)


def subckt_ports(text: str, circuit: str) -> tuple[str, ...]:
    """The ports of .subckt circuit in an ngspice deck, in order. Raises ValueError without it or its .ends."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != circuit:
            continue

        # Join its continuation lines, up to any parameters
        ports, following = words[2:], index + 1
        while following < len(lines):
            stripped = lines[following].strip()
            if stripped.startswith("+"):
                ports += stripped[1:].split()
            elif stripped and not stripped.startswith("*"):
                break
            following += 1
        count = next((k for k, word in enumerate(ports) if word.lower() == "params:" or "=" in word), len(ports))

        # Find its .ends past any subcircuit defined inside it
        depth = 1
        for later in lines[following:]:
            word = later.split()[0].lower() if later.split() else ""
            depth += {".subckt": 1, ".ends": -1}.get(word, 0)
            if depth == 0:
                return tuple(ports[:count])
        raise ValueError(f"line {index + 1}: .subckt {circuit} has no .ends")
    raise ValueError(f"no .subckt {circuit} line")


def format_number(x: float | None) -> str:
    """The one number format of a koibis IBIS file; NA for None."""
    if x is None:
        return "NA"
    if isinstance(x, bool) or not isinstance(x, numbers.Real):
        raise ValueError(f"not a number: {x!r}")
    x = float(x)
    if not math.isfinite(x):
        raise ValueError(f"not a finite number: {x!r}")
    if x == 0.0:
        x = 0.0  # -0.0 would print as -0.000000e+00
    return f"{x:.6e}"


def parse_number(text: str, unit: str | None = None) -> float:
    """An IBIS number; unit is the one unit suffix the field may carry. Raises ValueError."""
    match = _NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(f"garbled number {text!r}")
    mantissa, exponent, scale, suffix = match.groups()
    if suffix and (unit is None or suffix not in UNITS[unit]):
        allowed = "no unit" if unit is None else f"unit {unit}"
        raise ValueError(f"garbled number {text!r}: {suffix!r} after the number, this field takes {allowed}")
    value = float(mantissa + (exponent or "")) * SCALE.get(scale, 1.0)
    if not math.isfinite(value):
        raise ValueError(f"number {text!r} is out of range")
    return value

"""The model variants under study."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from . import gate_aware, slices, tables
from .ibis_format import CARRIES
from .model import COLUMNS, Corner, IbisModel, IVTable, Ramp, RampEntry, Waveform
from .pads import Pad
from .sweeps import R_LOAD, T0, T_EDGE, Sweep


@dataclass(frozen=True)
class Variant:
    name: str
    partition_below: bool  # subtract the clamp below 0 V, in table voltage
    above: str  # rule above Vcc: faq-as-written, line, direct or partition
    clamps_always: bool = False
    vt: bool = False  # V-t waveforms of two fixtures each edge, beside the [Ramp]
    sliced: bool = False  # gate slices under [Driver Schedule] in place of the Pulldown and Pullup
    aware: bool = False  # an [External Model] of the last two stages beside the native tables
    about: str = ""


VARIANTS = {
    variant.name: variant
    for variant in (
        Variant("faq", True, "faq-as-written", about="the per-pin plan as the s2ibis FAQ writes it"),
        Variant("faq-corrected", True, "line", about="the Pullup extrapolated through its own points"),
        Variant("unpartitioned", False, "line", about="no clamp subtracted; lines above Vcc"),
        Variant("direct-2vcc", True, "direct", about="simulated up to 2 Vcc with the clamp kept in"),
        Variant("clamps-always", True, "line", clamps_always=True, about="clamp tables written under 1 uA too"),
        Variant("full-partition", True, "partition",
                about="outside 0..Vcc, the simulated current less the written clamps as an IBIS simulator adds them"),
        Variant("vt-waveforms", True, "line", vt=True,
                about="as faq-corrected, with V-t waveforms of 50 ohm fixtures to GND and to Vcc"),
        Variant("full-vt", True, "partition", vt=True, about="as full-partition, with the same V-t waveforms"),
        Variant("gate-sliced", True, "partition", sliced=True,
                about="the output stage as gate slices under [Driver Schedule], each switched where the fixture's gate "
                      "waveform crosses its levels, with the clamps of the stage with both gates off; a pad without a "
                      "driver is made as by full-partition"),
        Variant("gate-aware", True, "partition", vt=True, aware=True,
                about="as full-vt in its native tables, with an [External Model] (Language SPICE, ngspice's "
                      "dialect) of the gate drivers and the output stage as tables, whose gates move with the pad; a "
                      "pad without a driver is made as by full-partition"),
    )
}
# The candidates for the released method, which partition on both sides (koibis.study chooses)
CANDIDATES = ("full-partition", "full-vt", "gate-sliced", "gate-aware")


class BuildError(RuntimeError):
    """No model can be made: a typ run failed, or the runs do not fit the pad."""


@dataclass
class CornerData:
    """What one corner's runs gave, with None where a run failed."""

    corner: Corner
    sweeps: dict[tuple[str, str], Sweep | None] = field(default_factory=dict)  # (state, axis) -> sweep
    ramp: dict[str, RampEntry | None] = field(default_factory=dict)  # rise, fall
    # (edge, fixture terminal) -> (time, V) of the pad into 50 ohm to gnd or vcc, time from the run's start
    waves: dict[tuple[str, str], tuple | None] = field(default_factory=dict)
    c_comp: float | None = None
    thresholds: tuple[float, float] | None = None  # (Vinl, Vinh) of a pad with p2c
    failures: list[str] = field(default_factory=list)
    # What the gate-sliced variant reads: each gate's surface, (time, ngate, pgate) of each fixture run, the cell
    # that each gate drives, and the C_comp of the stage with its gates held
    surfaces: dict = field(default_factory=dict)  # gate -> slices.Surface or None
    gates: dict = field(default_factory=dict)  # (edge, fixture terminal) -> (time, ngate, pgate) or None
    stage_cells: dict[str, str] = field(default_factory=dict)
    stage_c_comp: float | None = None
    # What the gate-aware variant reads: name -> what its run gave (gate_aware.Parts is made from these), and
    # (time, lvld_n of the ngate shifter, of the pgate shifter) of each [Ramp] fixture edge
    aware: dict = field(default_factory=dict)
    lvld: dict = field(default_factory=dict)  # edge -> (time, lvld_n, lvld_n) or None


def sweep_plan(pad: Pad) -> list[tuple[str, str]]:
    """(state, axis) of each DC sweep that a pad needs.

    The Pulldown is swept on the pad axis, the Pullup on the table axis and the off state on both for the clamps.
    """
    plan = []
    if "low" in pad.states:
        plan.append(("low", "pad"))
    if "high" in pad.states:
        plan.append(("high", "table"))
    if pad.has_clamps:
        plan += [("off", "pad"), ("off", "table")]
    return plan


def _current(data: CornerData | None, state: str, axis: str):
    if data is None:
        return None
    sweep = data.sweeps.get((state, axis))
    return None if sweep is None else list(sweep.current)


def _clamps(grid, data: CornerData | None, vmax: float):
    off_pad, off_table = _current(data, "off", "pad"), _current(data, "off", "table")
    if off_pad is None or off_table is None:
        return None
    return tables.clamp_pair(grid, off_pad, off_table, data.corner.vcc, vmax)


def _driver(grid, own, other_line, vcc, variant: Variant, below_at, clamps_at) -> list[float]:
    """One column of Pulldown (pad voltage) or Pullup (table voltage), by the variant's rules.

    own is the enabled state's current on the grid, and other_line the table whose two points give the faq line.
    below_at is the written clamp that conducts below 0 V in this table's voltage (the FAQ's partition), and
    clamps_at every written clamp as an IBIS simulator adds it, in this table's voltage. Either can be None.
    """
    column = []
    for row, v in enumerate(grid):
        if variant.above == "partition" and (v < 0 and variant.partition_below or v > vcc + 1e-9):
            # Outside 0..Vcc the simulator adds the clamps to this table, so take out just what it adds.
            value = own[row] - (clamps_at(v) if clamps_at is not None else 0.0)
        elif v < 0:
            value = own[row]
            if variant.partition_below and below_at is not None:
                value -= below_at(v)
        elif v <= vcc + 1e-9 or variant.above in ("direct", "partition"):
            value = own[row]
        elif variant.above == "faq-as-written":
            value = tables.faq_line(grid, other_line, vcc, v)
        elif variant.above == "line":
            value = tables.faq_line(grid, own, vcc, v)
        else:
            raise BuildError(f"variant {variant.name}: unknown rule above Vcc {variant.above!r}")
        column.append(value)
    return column


def build_model(pad: Pad, variant: Variant, grid, data: dict[str, CornerData | None], notes=(),
                choice=None) -> IbisModel:
    """One [Model] of a pad by one variant. data maps each column to that corner's runs, None if all failed.

    choice is the pad's slices.SliceChoice, which the gate-sliced variant needs on a pad with a driver."""
    # Check the corners and the typ sweeps
    if data.get("typ") is None:
        raise BuildError(f"{pad.name}: the typ runs failed, so no table can be made")
    corners = {column: data[column].corner for column in COLUMNS if data.get(column) is not None}
    if set(corners) != set(COLUMNS):
        missing = sorted(set(COLUMNS) - set(corners))
        raise BuildError(f"{pad.name}: no corner data for {', '.join(missing)}")
    vmax = max(corner.vcc for corner in corners.values())
    for (state, axis) in sweep_plan(pad):
        if data["typ"].sweeps.get((state, axis)) is None:
            raise BuildError(f"{pad.name}: the typ {state} sweep ({axis} axis) failed, so no table can be made")

    # Choose the clamp tables to write
    clamp_columns = {column: _clamps(grid, data[column], vmax) if pad.has_clamps else None for column in COLUMNS}
    written = {"GND Clamp": False, "POWER Clamp": False}
    if pad.has_clamps:
        _, gnd_typ, power_typ = clamp_columns["typ"]
        written["GND Clamp"] = variant.clamps_always or tables.clamp_written(gnd_typ)
        written["POWER Clamp"] = variant.clamps_always or tables.clamp_written(power_typ)

    # Make the Pulldown and Pullup columns
    pulldown, pullup = {}, {}
    for column in COLUMNS:
        corner_data, clamps = data[column], clamp_columns[column]
        low, high = _current(corner_data, "low", "pad"), _current(corner_data, "high", "table")
        vcc = corner_data.corner.vcc
        if pad.model_type == "Output":
            pulldown[column], pullup[column] = low, high
            continue
        if pad.model_type == "Input":
            continue
        if low is None or high is None or clamps is None:
            pulldown[column] = pullup[column] = None
            continue
        voltage, gnd, power = clamps
        gnd_at = _evaluator(voltage, gnd) if written["GND Clamp"] else None
        power_at = _evaluator(voltage, power) if written["POWER Clamp"] else None

        # Sum the written clamps in each table's voltage. The Pulldown's pad voltage V is the POWER Clamp's table
        # voltage Vcc - V, and the Pullup's table voltage x is the GND Clamp's pad voltage Vcc - x. The defaults
        # bind this corner's clamps and Vcc, since the functions are made in a loop.
        def pulldown_clamps(v, gnd=gnd_at, power=power_at, vcc=vcc):
            return (gnd(v) if gnd else 0.0) + (power(vcc - v) if power else 0.0)

        def pullup_clamps(x, gnd=gnd_at, power=power_at, vcc=vcc):
            return (power(x) if power else 0.0) + (gnd(vcc - x) if gnd else 0.0)

        written_any = gnd_at is not None or power_at is not None
        pulldown[column] = _driver(grid, low, low, vcc, variant, gnd_at, pulldown_clamps if written_any else None)
        pullup[column] = _driver(grid, high, pulldown[column], vcc, variant, power_at,
                                 pullup_clamps if written_any else None)

    # Collect the tables
    model_tables = []
    if pad.model_type != "Input":
        model_tables.append(IVTable("Pulldown", tuple(grid), {c: _column(pulldown[c], len(grid)) for c in COLUMNS}))
        model_tables.append(IVTable("Pullup", tuple(grid), {c: _column(pullup[c], len(grid)) for c in COLUMNS}))
    if pad.has_clamps:
        voltage = tuple(clamp_columns["typ"][0])
        for name, index in (("GND Clamp", 1), ("POWER Clamp", 2)):
            if written[name]:
                model_tables.append(IVTable(name, voltage, {
                    c: _column(None if clamp_columns[c] is None else clamp_columns[c][index], len(voltage))
                    for c in COLUMNS}))

    # Add the [Ramp], the V-t waveforms and C_comp
    ramp = None
    if pad.model_type != "Input":
        rise = {c: data[c].ramp.get("rise") for c in COLUMNS}
        fall = {c: data[c].ramp.get("fall") for c in COLUMNS}
        if rise["typ"] is None or fall["typ"] is None:
            raise BuildError(f"{pad.name}: a typ ramp run failed, so [Ramp] cannot be made")
        ramp = Ramp(R_LOAD, rise, fall)
    waveforms = vt_waveforms(pad, data) if variant.vt and pad.has_c2p else []
    if data["typ"].c_comp is None:
        raise BuildError(f"{pad.name}: the typ C_comp run failed")
    c_comp = {c: data[c].c_comp for c in COLUMNS}

    # Add the receiver thresholds of an Input or I/O pad
    thresholds = {}
    if CARRIES[pad.model_type].thresholds:
        if data["typ"].thresholds is None:
            raise BuildError(f"{pad.name}: the typ threshold runs failed, so Vinl and Vinh cannot be written")
        thresholds = {c: data[c].thresholds for c in COLUMNS}

    # Slice the output stage in place of the Pulldown and Pullup
    schedule = []
    if variant.sliced and pad.has_c2p:
        model_tables, schedule, c_comp, more = _sliced(pad, grid, data, choice, vmax)
        notes = list(notes) + more

    # Tabulate the last two stages in an [External Model] beside the native tables
    external = None
    if variant.aware and pad.has_c2p:
        try:
            external, more = gate_aware.external_model(pad, data)
        except (gate_aware.GateAwareError, tables.TableError) as error:
            raise BuildError(f"{pad.name}: {error}") from None
        notes = list(notes) + more
    return IbisModel(pad=pad.name, model_type=pad.model_type, variant=variant.name, corners=corners, c_comp=c_comp,
                     tables=model_tables, ramp=ramp, notes=list(notes), waveforms=waveforms, thresholds=thresholds,
                     schedule=schedule, external=external)


def _sliced(pad: Pad, grid, data, choice, vmax: float):
    """(clamp tables, scheduled models, C_comp, notes) of the gate-sliced variant."""
    if choice is None:
        raise BuildError(f"{pad.name}: {slices.CHOICES} holds no choice of gate slices for it; run koibis budget")
    try:
        schedule = slices.scheduled_models(pad, grid, data, choice)
        voltage, gnd, power = slices.stage_clamps(pad.name, grid, data, vmax)
    except slices.SliceError as error:
        raise BuildError(str(error)) from None

    # Write each clamp of the stage with both gates off that carries over 1 uA
    clamp_tables = []
    for name, columns in (("GND Clamp", gnd), ("POWER Clamp", power)):
        if tables.clamp_written(columns["typ"]):
            clamp_tables.append(IVTable(name, tuple(voltage), {c: _column(columns[c], len(voltage)) for c in COLUMNS}))

    # Take C_comp by the chosen rule
    if choice.c_comp == "stage":
        if data["typ"].stage_c_comp is None:
            raise BuildError(f"{pad.name}: the typ C_comp run of the stage failed")
        c_comp = {c: data[c].stage_c_comp for c in COLUMNS}
    else:
        c_comp = {c: data[c].c_comp for c in COLUMNS}
    notes = [f"Gate slices: {choice.label()}, chosen by koibis budget on its training loads; the clamps are the "
             "stage's with both gates off. [Driver Schedule] holds one delay for every corner, so each corner has a "
             "set of slices of its own, named by the corner, that carries current in that corner's column alone and "
             "switches at that corner's own gate crossings."]
    return clamp_tables, schedule, c_comp, notes


def _evaluator(voltage, current):
    return lambda at: tables.interpolate(voltage, current, at)


def _column(values, rows: int):
    return tuple([None] * rows) if values is None else tuple(float(value) for value in values)


VT_ROWS = 150  # most rows of a V-t table
_FINE_POINTS = 6000


def vt_time_base(waves, rows: int = VT_ROWS) -> np.ndarray:
    """One time column for the typ, min and max waveforms of one fixture, its rows placed evenly along the curves.

    Each wave is (time, V) from the stimulus. The distance between rows counts time and every wave's voltage
    (each in its own swing), so the rows gather on the edges and thin out where the pad is settled.
    """
    end = min(float(time[-1]) for time, _ in waves)
    fine = np.linspace(0.0, end, _FINE_POINTS)
    step = np.full(len(fine) - 1, 1.0 / (len(fine) - 1)) ** 2
    for time, volts in waves:
        values = np.interp(fine, time, volts)
        swing = max(float(np.ptp(values)), 1e-12)
        step = step + (np.diff(values) / swing) ** 2
    distance = np.concatenate([[0.0], np.cumsum(np.sqrt(step))])
    wanted = np.linspace(0.0, distance[-1], rows)
    picked = np.unique(np.searchsorted(distance, wanted).clip(0, len(fine) - 1))
    if len(picked) < 2:
        raise BuildError("the V-t waveforms give no time base")
    return fine[picked]


def vt_waveforms(pad: Pad, data) -> list[Waveform]:
    """Rising and falling waveforms into 50 ohm to GND and to Vcc, with time from the stimulus' 50 % point."""
    stimulus = T0 + T_EDGE / 2
    waveforms = []
    for edge, name in (("rise", "rising"), ("fall", "falling")):
        for terminal in ("gnd", "vcc"):
            waves = {}
            for column in COLUMNS:
                found = data[column].waves.get((edge, terminal)) if data.get(column) is not None else None
                if found is None:
                    if column == "typ":
                        raise BuildError(f"{pad.name}: the typ {edge} run into 50 ohm to {terminal} failed")
                    continue
                time, volts = found
                keep = time >= stimulus
                waves[column] = (np.concatenate([[0.0], time[keep] - stimulus]),
                                 np.concatenate([[np.interp(stimulus, time, volts)], volts[keep]]))
            base = vt_time_base(list(waves.values()))
            columns = {column: (tuple(float(v) for v in np.interp(base, *waves[column])) if column in waves
                                else tuple([None] * len(base))) for column in COLUMNS}
            fixture = {column: (0.0 if terminal == "gnd" else data[column].corner.vcc) for column in COLUMNS}
            waveforms.append(Waveform(name, R_LOAD, fixture, tuple(float(t) for t in base), columns))
    return waveforms

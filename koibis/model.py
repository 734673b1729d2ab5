"""Data passed between the stages."""

from __future__ import annotations

from dataclasses import dataclass, field

from koibis.ibis_format import CARRIES, TABLE_ORDER

# The min column holds the kit's slow corner (125 C), and max the fast one. None is IBIS's NA.
COLUMNS = ("typ", "min", "max")

# Tables whose voltage column is Vcc - Vpad (the IBIS specification's Vcc-relative tables)
VCC_RELATIVE = ("Pullup", "POWER Clamp")


@dataclass(frozen=True)
class Corner:
    """One IBIS column, as read from the kit's io Liberty header of that corner."""

    column: str  # typ, min or max
    liberty: str  # the Liberty corner, e.g. typ_1p2V_3p3V_25C
    process: str  # tt, ss or ff: the device sections of cornerMOShv, cornerMOSlv and cornerDIO
    vdd: float  # core supply, V
    iovdd: float  # pad supply (IBIS Vcc), V
    temp: float  # C
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_upper_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_fall: float
    # The Liberty's input_voltage(pad) gives the rails, not the receiver's thresholds, so no file carries these two.
    vil: float  # input_voltage(pad) vil, V
    vih: float  # input_voltage(pad) vih, V

    @property
    def vcc(self) -> float:
        return self.iovdd

    @property
    def vmeas(self) -> float:
        return self.output_threshold_pct_rise / 100.0 * self.iovdd

    @property
    def vref(self) -> float:
        return self.iovdd / 2.0


@dataclass(frozen=True)
class IVTable:
    """An IBIS I-V table, current into the pad (A) against Vpad, or Vcc - Vpad for VCC_RELATIVE tables (V)."""

    name: str
    voltage: tuple[float, ...]
    columns: dict[str, tuple[float | None, ...]]  # typ, min, max

    def __post_init__(self):
        if self.name not in TABLE_ORDER:
            raise ValueError(f"unknown I-V table {self.name!r}")
        if tuple(self.columns) != COLUMNS:
            raise ValueError(f"{self.name}: columns must be {COLUMNS}, got {tuple(self.columns)}")
        for column, values in self.columns.items():
            if len(values) != len(self.voltage):
                raise ValueError(f"{self.name} {column}: {len(values)} values for {len(self.voltage)} voltages")
        if any(b <= a for a, b in zip(self.voltage, self.voltage[1:])):
            raise ValueError(f"{self.name}: voltages are not strictly ascending")


@dataclass(frozen=True)
class RampEntry:
    """dV/dt of one edge at one corner, as IBIS writes it: dv (V, 60 % of the swing) over dt (s, t80 - t20)."""

    dv: float
    dt: float


@dataclass(frozen=True)
class Ramp:
    r_load: float  # ohm
    rise: dict[str, RampEntry | None]  # column -> entry, None = NA
    fall: dict[str, RampEntry | None]


@dataclass(frozen=True)
class Waveform:
    """An IBIS [Rising Waveform] or [Falling Waveform], the pad's voltage into one fixture."""

    edge: str  # rising or falling

    # The fixture is R_fixture and V_fixture only, with no C, L or package parts, as in the SpiTran notes (VT-1
    # and VT-2 pages).
    r_fixture: float  # ohm
    v_fixture: dict[str, float]  # column -> V (typ, min, max)
    time: tuple[float, ...]  # s from the stimulus, ascending, from 0
    columns: dict[str, tuple[float | None, ...]]  # column -> V at each time; None = NA

    def __post_init__(self):
        if self.edge not in ("rising", "falling"):
            raise ValueError(f"a waveform edge is rising or falling, not {self.edge!r}")
        if tuple(self.columns) != COLUMNS or tuple(self.v_fixture) != COLUMNS:
            raise ValueError(f"waveform columns and V_fixture must be {COLUMNS}")
        for column, values in self.columns.items():
            if len(values) != len(self.time):
                raise ValueError(f"{self.edge} waveform {column}: {len(values)} values for {len(self.time)} times")
        if any(b <= a for a, b in zip(self.time, self.time[1:])):
            raise ValueError(f"{self.edge} waveform: times are not strictly ascending")


# The [Model] of a gate slice carries one table, so its Model_type names the one device it holds.
SCHEDULED_TYPES = {"Pulldown": "Open_sink", "Pullup": "Open_source"}
DELAYS = ("rise_on", "rise_off", "fall_on", "fall_off")  # Rise_on_dly, Rise_off_dly, Fall_on_dly, Fall_off_dly


@dataclass(frozen=True)
class Scheduled:
    """A model under [Driver Schedule]: one gate slice, its own [Ramp] and its delays from the stimulus.

    A delay is one value for every corner, as [Driver Schedule] has no typ, min and max columns; None is NA."""

    name: str  # its [Model] name
    table: IVTable  # Pulldown or Pullup
    ramp: Ramp
    rise_on: float | None
    rise_off: float | None
    fall_on: float | None
    fall_off: float | None

    def __post_init__(self):
        if self.table.name not in SCHEDULED_TYPES:
            raise ValueError(f"scheduled model {self.name}: a slice holds a Pulldown or a Pullup, "
                             f"not {self.table.name}")
        if all(getattr(self, delay) is None for delay in DELAYS):
            raise ValueError(f"scheduled model {self.name}: every delay is NA, so it never switches")

    @property
    def model_type(self) -> str:
        return SCHEDULED_TYPES[self.table.name]


# The corner names of [External Model]'s Corner and D_to_A lines
EXTERNAL_CORNERS = {"typ": "Typ", "min": "Min", "max": "Max"}


@dataclass(frozen=True)
class ExternalModel:
    """[External Model] (Language SPICE) of a [Model]: one subcircuit file a corner, beside the IBIS file.

    The subcircuit reads D_drive and D_enable as voltages on its own ports, through D_to_A lines of vlow to vhigh
    with trise and tfall, the same at every corner. A left-out corner has no entry in corners."""

    corners: dict[str, tuple[str, str]]  # column -> (file name, circuit name)
    ports: tuple[str, ...]  # the subcircuit's ports, in its .subckt order
    d_to_a: dict[str, str]  # D_drive or D_enable -> the port it drives
    reference: str  # the port that every D_to_A line is referred to
    vlow: float
    vhigh: float
    trise: float
    tfall: float
    texts: dict[str, str] = field(default_factory=dict)  # file name -> its text, where written or read


@dataclass
class IbisModel:
    """One pad as one [Model], with what its [Component] needs."""

    pad: str  # kit cell name, also the [Model] and [Component] name
    model_type: str  # Input, Output, 3-state or I/O
    variant: str
    corners: dict[str, Corner]  # column -> corner
    c_comp: dict[str, float | None]  # column -> F, each corner's own; None = NA
    tables: list[IVTable] = field(default_factory=list)
    ramp: Ramp | None = None
    rref: float = 50.0
    cref: float = 0.0
    notes: list[str] = field(default_factory=list)
    waveforms: list[Waveform] = field(default_factory=list)  # rising ones first, then falling
    thresholds: dict[str, tuple[float, float] | None] = field(default_factory=dict)  # column -> (Vinl, Vinh), V
    # The models of [Driver Schedule]. With a schedule the top model holds no Pulldown or Pullup of its own.
    schedule: list[Scheduled] = field(default_factory=list)
    external: ExternalModel | None = None

    @property
    def has_enable(self) -> bool:
        carries = CARRIES.get(self.model_type)
        return carries is not None and carries.enable

    @property
    def has_thresholds(self) -> bool:
        carries = CARRIES.get(self.model_type)
        return carries is not None and carries.thresholds

    def table(self, name: str) -> IVTable | None:
        return next((table for table in self.tables if table.name == name), None)

"""Three-state pads with the driver off, under a weak pull."""

import math
import re

import numpy as np
import pytest

from koibis import kit, peer_liberty, runner, sweeps
from koibis.pads import pad

# signoff's logic check pulls a z pin through 3.52 uS at step_ns = 100 (build/signoff/charlib/models/*/typ/logic.sp)
PULL_OHMS = 1 / 3.52e-6
THREE_STATE = ("sg13g2_IOPadTriOut30mA", "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA")
SETTLED = 0.01  # of iovdd
TIME_CONSTANTS = 8
SWITCH = 1e-9  # s, when the pull's rail steps across

DECK = """* koibis test: {title}
.include {standin}
{models}
.include {netlist}
.global sub!
vsub sub! 0 0
.option method=gear itl1={ITL1} itl2={ITL2} itl4={ITL4} gminsteps={GMINSTEPS} srcsteps={SRCSTEPS} {start}
vvss vss 0 0
vvdd vdd 0 {vdd}
viovss iovss 0 0
viovdd iovdd 0 {iovdd}
vc2p c2p 0 0
vc2p_en c2p_en 0 0
rpull pad rail {pull}
vrail rail 0 pwl(0 {start_volts} {t0} {start_volts} {t1} {rail})
xpad {ports} {cell}
.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran {step} {stop}
wrdata pull.txt v(pad)
.endc
.end
"""


def written_capacitance(cell: str, column: str) -> float:
    """The pad pin's capacitance (F) in the committed peer Liberty of that corner."""
    text = peer_liberty.written_path("liberty", column).read_text()
    block = text[text.index(f"cell ({cell})"):]
    block = block[block.index("pin (pad)"):]
    found = re.search(r"capacitance : ([0-9.eE+-]+);", block[:block.index("timing ()")])
    assert found, f"{cell}: no pad capacitance in the written Liberty"
    return float(found.group(1)) * 1e-12


def pull_run(cell, corner, netlist, standin, folder, rail, stop) -> runner.Run:
    values = sweeps.common_values(pad(cell), corner, netlist, f"{cell} pulled to {rail:g} V")
    deck = DECK.format(title=values["TITLE"], standin=standin, models=values["MODELS"], netlist=netlist,
                       start=runner.TRANSIENT_START, vdd=values["VDD"], iovdd=values["IOVDD"], pull=f"{PULL_OHMS:.6g}",
                       rail=f"{rail:g}", ports=values["PORTS"], cell=cell,
                       start_volts=f"{corner.iovdd - rail:g}", t0=f"{SWITCH:g}", t1=f"{SWITCH + 1e-11:g}",
                       step=f"{stop / 2000:.4g}", stop=f"{SWITCH + stop:.4g}",
                       **runner.ITERATION_LIMITS)
    return runner.Run(f"{cell}/{corner.column}/pull_{rail:g}", folder / f"pull_{rail:g}", deck, ("pull.txt",),
                      runner.STANDIN_NAMES)


@pytest.mark.parametrize("cell", THREE_STATE)
def test_a_pad_with_its_driver_off_follows_a_weak_pull_to_each_rail(kit_setup, cell):
    """The stand-in for signoff's logic item liberty/pad: the pad is z with c2p_en low, and the written
    capacitance sets how fast signoff's pull moves it."""
    root, corners, _, netlist, standin = kit_setup
    corner = corners["typ"]
    capacitance = written_capacitance(cell, "typ")
    tau = PULL_OHMS * capacitance
    runs = [pull_run(cell, corner, netlist, standin, root / "pull" / cell, rail, TIME_CONSTANTS * tau)
            for rail in (corner.iovdd, 0.0)]
    print(f"running {cell} pulled to each rail through {PULL_OHMS / 1e3:.1f} kohm for {TIME_CONSTANTS} x "
          f"{tau * 1e9:.1f} ns", flush=True)
    results = runner.Pool(jobs=2, quiet=True).run(runs)
    for result, rail in zip(results, (corner.iovdd, 0.0)):
        assert result.ok, result.failure
        time, volts = np.loadtxt(result.output("pull.txt")).T

        # Check that the pad reaches the rail, as z must
        assert abs(volts[-1] - rail) < SETTLED * corner.iovdd, (rail, volts[-1])

        # Check the written capacitance against the time to 63 % of the swing
        start = corner.iovdd - rail
        target = start + (rail - start) * (1 - math.exp(-1))
        assert abs(volts[0] - start) < SETTLED * corner.iovdd, (start, volts[0])
        crossed = np.argmax((volts - target) * (rail - start) >= 0)
        measured = (time[crossed] - SWITCH) / PULL_OHMS
        print(f"{cell} to {rail:g} V: {volts[-1]:.4f} V at the end, 63 % at {(time[crossed] - SWITCH) * 1e9:.1f} ns, "
              f"{measured * 1e15:.1f} fF against {capacitance * 1e15:.1f} fF written")
        assert 1 / 1.35 < measured / capacitance < 1.35, (rail, measured, capacitance)

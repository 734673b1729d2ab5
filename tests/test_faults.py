"""The planted faults' patches."""

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from koibis import ibis_read, judge, kit, tables

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
ENABLE_FAULT = ROOT / "tests" / "faults" / "enable_inverted_triout30ma.patch"
TRIOUT30 = "sg13g2_IOPadTriOut30mA"


def test_every_patch_is_a_listed_fault_or_a_pending_row():
    listed = {entry["patch"] for config in ("koibis", "charlib")
              for entry in tomllib.loads((ROOT / f"signoff/{config}.toml").read_text())["fault"]}
    pending = [line for line in (ROOT / "signoff/pending").read_text().splitlines() if line.startswith("brief:fault:")]
    for patch in PATCHES:
        name = f"tests/faults/{patch.name}"
        named = [line for line in pending if name in line]
        assert (name in listed) != bool(named), (f"{name} must be a [[fault]] entry or a signoff/pending row, "
                                                 f"exactly one (a [[fault]]: {name in listed}, a row: {bool(named)})")
    assert listed <= {f"tests/faults/{patch.name}" for patch in PATCHES}


# signoff's faults check fails on a patch that no longer applies, so the same check runs here, where it shows sooner.
@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_deliberate_and_applies(patch):
    assert "deliberate test bug" in "".join(patch.read_text().splitlines(keepends=True)[:3]).lower()
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "--fuzz=0", "-i", str(patch)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    # Refuse an offset too, since a hunk that moved may no longer land where its header says
    assert "offset" not in done.stdout, done.stdout


def test_enable_fault_is_caught_by_the_clamp_current(tmp_path, kit_setup):
    """The enable fault, built in a copy, gives clamp tables with the driver's current, which the judge catches."""
    # Apply the patch to a copy
    copy = tmp_path / "copy"
    for folder in ("koibis", "decks", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ENABLE_FAULT)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # Build the pad's chosen model with the patched characteriser
    print("building sg13g2_IOPadTriOut30mA with the enable fault", flush=True)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, "-m", "koibis", "build", "--pads", TRIOUT30, "--variants", "full-vt",
                           "--jobs", "4", "--build", str(tmp_path / "build")], cwd=copy, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    path = tmp_path / "build" / "ibis" / "full-vt" / "sg13g2_iopadtriout30ma.ibs"
    model = ibis_read.read(path)

    # Check the value: the off state now carries the enabled low driver's current
    gnd_clamp = model.table("GND Clamp")
    assert gnd_clamp is not None
    at_half = tables.interpolate(gnd_clamp.voltage, gnd_clamp.columns["typ"], 1.65)
    assert at_half > 1e-3, f"GND Clamp at 1.65 V is {at_half:.3g} A"

    # Judge its tables at typ with the unpatched judge
    _, corners, _, _, standin = kit_setup
    corner = corners["typ"]
    ports = judge.pad_ports(kit.netlist_path().read_text(), [TRIOUT30])
    models_line = "\n".join([*kit.model_lines(corner.process), f".temp {corner.temp:g}"])
    findings = judge.judge_tables([(path, model)], corner, kit.netlist_path(), models_line, standin,
                                  tmp_path / "judge", 4, ports)
    worst = judge.worst(findings, kind="current")
    print(f"worst current error {worst.error:.1f} % ({worst.what}, {worst.where})")
    assert worst.error > 2.0

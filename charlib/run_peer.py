"""CharLib run of one pad, and merge of a corner."""

from __future__ import annotations

import argparse
import json
import pickle
import resource
import sys
import time
from pathlib import Path

import yaml

import pyspice_measures

# Judge each run's printed text as the project's runner judges an ngspice log
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from koibis import runner  # noqa: E402

# The kit's .spiceinit adds $PDK_ROOT/$PDK/libs.tech/ngspice/models to the search path, so finding it shows that
# libngspice read the file with PDK=ihp-sg13g2, which its OSDI lines need too
SPICEINIT_MARK = "ihp-sg13g2/libs.tech/ngspice/models"


def read_config(path: Path) -> dict:
    config = yaml.safe_load(Path(path).read_text())
    if not isinstance(config, dict) or not {"settings", "cells", "peer"} <= set(config):
        raise ValueError(f"{path}: not a filled peer configuration (settings, cells and peer)")
    return config


def core_seconds() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def start_ngspice():
    """The shared ngspice of this process, started here so that it reads the .spiceinit of the working folder."""
    from PySpice.Spice.NgSpice.Shared import NgSpiceShared

    if not Path(".spiceinit").is_file():
        raise FileNotFoundError(f"no .spiceinit in the working folder {Path.cwd()}")
    ngspice = NgSpiceShared.new_instance()
    path = ngspice.exec_command("echo $sourcepath")
    if SPICEINIT_MARK not in path:
        raise RuntimeError(f"libngspice did not read {Path.cwd() / '.spiceinit'} with PDK=ihp-sg13g2: its sourcepath "
                           f"is {path.strip()!r}")
    ngspice.exec_command("set num_threads=1")
    return ngspice


def check(printed: str) -> str | None:
    return runner.check_log(printed, 0, runner.STANDIN_NAMES)


def characterizer(config: dict):
    from charlib.characterizer.Characterizer import Characterizer

    settings = dict(config["settings"])
    if settings.get("multithreaded", True):
        raise ValueError("the peer runs one cell a process: set multithreaded to false")
    return Characterizer(**settings)


def characterise(config_path: Path, cell: str) -> None:
    """Characterise one wrapper cell in the working folder and write cell.pickle and pad.json there."""
    started = time.monotonic()
    config = read_config(config_path)
    peer = config["peer"]
    pads = {entry["cell"]: pad for pad, entry in peer["pads"].items()}
    if cell not in pads or cell not in config["cells"]:
        raise ValueError(f"{config_path}: no cell {cell}")
    print(f"run_peer: {pads[cell]} ({cell}) at {peer['column']}, at most {peer['run_limit']} ngspice runs", flush=True)

    # Start ngspice and patch PySpice
    start_ngspice()
    counter = pyspice_measures.install(peer["run_limit"], check)

    # Add the cell as CharLib's own run would, its settings over the defaults
    charlib = characterizer(config)
    properties = dict(config["cells"][cell])
    for key, value in charlib.settings.cell_defaults.items():
        properties.setdefault(key, value)
    charlib.add_cell(cell, properties.pop("inputs"), properties.pop("outputs"), properties.pop("functions"),
                     **properties)
    (test,) = charlib.tests

    # Characterise and check the count
    result = charlib.characterize_cell(test)
    if counter.runs != counter.limit:
        raise RuntimeError(f"{cell}: CharLib ran {counter.runs} ngspice runs, not the {counter.limit} planned")

    # Write the cell and its record
    with open("cell.pickle", "wb") as file:
        pickle.dump(result, file)
    record = {
        "pad": pads[cell],
        "cell": cell,
        "column": peer["column"],
        "runs": counter.runs,
        "run_names": counter.names,
        "core_seconds": round(core_seconds(), 3),
        "wall_seconds": round(time.monotonic() - started, 3),
    }
    Path("pad.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"run_peer: {cell} done, {counter.runs} runs, {record['core_seconds']:.1f} core-s", flush=True)


def merge(config_path: Path, folders: list[Path]) -> None:
    """Merge the pads' cells into one library of the corner, charlib.lib, with charlib.json beside it."""
    config = read_config(config_path)
    peer = config["peer"]
    library = characterizer(config).library
    records = []
    for folder in folders:
        record = json.loads((folder / "pad.json").read_text())
        with open(folder / "cell.pickle", "rb") as file:
            cell = pickle.load(file)
        if cell.name != record["cell"]:
            raise ValueError(f"{folder}: cell.pickle holds {cell.name}, not {record['cell']}")
        library.add_cell(cell)
        records.append(record)
    missing = sorted(set(peer["pads"]) - {record["pad"] for record in records})
    if missing:
        raise ValueError(f"no cell of {', '.join(missing)} to merge")

    # Write the library and its record
    factor = peer["slew_factor"]
    comment = (f"/* koibis peer: CharLib 1.0.0 at {peer['column']} ({peer['liberty']}), raw. index_1 is CharLib's "
               f"0-100 % input ramp, the 10-90 transition over {factor:g}. Cells are charlib/wrappers.sp's, named in "
               "charlib.json. */")
    folder = Path(config_path).parent
    (folder / "charlib.lib").write_text(f"{comment}\n{library}\n")
    summary = {
        "column": peer["column"],
        "liberty": peer["liberty"],
        "corner": peer["corner"],
        "library": library.name,
        "slew_factor": factor,
        "index_1": config["settings"]["cell_defaults"]["slews"],
        "slews_10_90": peer["slews_10_90"],
        "loads": peer["loads"],
        "cells": peer["pads"],
        "runs": {record["pad"]: record["runs"] for record in records},
        "core_seconds": {record["pad"]: record["core_seconds"] for record in records},
    }
    (folder / "charlib.json").write_text(json.dumps(summary, indent=2) + "\n")
    print(f"run_peer: {folder / 'charlib.lib'} with {len(records)} cells", flush=True)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="run_peer.py", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    pad = commands.add_parser("pad", help="characterise one cell in the working folder")
    pad.add_argument("config", type=Path)
    pad.add_argument("cell")
    joined = commands.add_parser("merge", help="merge the cells of a corner")
    joined.add_argument("config", type=Path)
    joined.add_argument("folders", type=Path, nargs="+")
    args = parser.parse_args(argv)
    if args.command == "pad":
        characterise(args.config, args.cell)
    else:
        merge(args.config, args.folders)
    return 0


if __name__ == "__main__":
    sys.exit(main())

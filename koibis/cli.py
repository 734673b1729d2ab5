"""koibis command line."""

from __future__ import annotations

import argparse
import importlib
import os
import sys
from pathlib import Path

from . import (budget, build, ibis_read, judge, kit, options, peer, peer_liberty, pending, pin_caps, release, report,
               runner, slices, study, sweeps, variants)
from .model import COLUMNS
from .pads import PADS, STUDY_PADS

LIBERTY_DIR = "liberty"

# Print these errors as one line
EXPECTED_ERRORS = (kit.KitError, release.ReleaseError, report.ReportError, ibis_read.IbisError, runner.DeckError,
                   variants.BuildError, judge.JudgeError, sweeps.MeasureError, runner.RunFailed, slices.SliceError,
                   peer.PeerError, peer_liberty.LibertyError)


def _names(text: str | None, known, what: str) -> list[str]:
    try:
        return options.names(text, known, what)
    except options.OptionError as error:
        raise SystemExit(f"koibis: {error}") from None




def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="koibis", description="SPICE-to-IBIS methods on the IHP SG13G2 I/O pads")
    commands = top.add_subparsers(dest="command", required=True)

    # Add build and study
    for name, about in (("build", "characterise pads and write build/ibis/VARIANT/*.ibs"),
                        ("study", "build every variant, release, judge every variant, write reports/")):
        sub = commands.add_parser(name, help=about)
        sub.add_argument("--pads", help="comma-separated pads (build: the cell list of signoff/koibis.toml; "
                                        f"study: {', '.join(STUDY_PADS)})")
        sub.add_argument("--variants", help=f"comma-separated variants (default: all: {', '.join(variants.VARIANTS)})")
        sub.add_argument("--chosen", action="store_true", help="only the variant that signoff/method names")
        sub.add_argument("--jobs", type=options.jobs, default=os.cpu_count() or 1, help="ngspice runs at once")
        sub.add_argument("--build", type=Path, default=Path("build"))

    # Add the error budget
    sub = commands.add_parser("budget", help="typ only: choose each driver pad's gate slices on training loads and "
                                             "write the error budget on the locked loads to reports/budget.md")
    sub.add_argument("--pads", help=f"comma-separated pads (default: the driver pads of {', '.join(STUDY_PADS)})")
    sub.add_argument("--jobs", type=options.jobs, default=os.cpu_count() or 1, help="ngspice runs at once")
    sub.add_argument("--build", type=Path, default=Path("build"))

    # Add release, judge and report
    sub = commands.add_parser("release", help="copy the chosen method's files to build/release/ (and ibis/)")
    sub.add_argument("--build", type=Path, default=Path("build"))
    sub.add_argument("--update", action="store_true", help="also replace ibis/*.ibs, the committed released set")
    sub = commands.add_parser("judge", help="a signoff bench: koibis judge tables|playback")
    sub.add_argument("bench", choices=["tables", "playback"])
    sub = commands.add_parser("pending", help="check signoff/pending: no accuracy or fault row, no garbled row")
    sub.add_argument("path", nargs="?", type=Path, default=Path(pending.PENDING))
    sub = commands.add_parser("report", help="write reports/ from the last study's results")
    sub.add_argument("--build", type=Path, default=Path("build"))

    # Add the peer
    sub = commands.add_parser("peer", help="characterise the output pads with CharLib, measure their pins and write "
                                           "the peer's Liberty to liberty/")
    sub.add_argument("--corners", help=f"comma-separated corners (default: {','.join(COLUMNS)})")
    sub.add_argument("--jobs", type=options.jobs, default=os.cpu_count() or 1, help="CharLib processes or ngspice runs at once")
    sub.add_argument("--build", type=Path, default=Path("build"))
    sub.add_argument("--out", type=Path, default=Path(LIBERTY_DIR), help="where the written Liberty goes")
    sub.add_argument("--written-only", action="store_true",
                     help="only write the Liberty again from the last run's build/peer/")
    commands.add_parser("paths", help="time flip-flop to pad paths with OpenSTA against ngspice (koibis paths -h)")
    commands.add_parser("compare", help="set OpenSTA on the peer's Liberty beside the playback (koibis compare -h)")
    commands.add_parser("between", help="read the peer's tables between grid points against the netlist "
                                        "(koibis between -h)")
    sub = commands.add_parser("standin-netlist", help="write the io netlist on the darea stand-in for signoff's decks")
    sub.add_argument("path", type=Path)
    return top


# Hand these commands their own options
DELEGATED = {"paths": "timed_paths", "compare": "peer_compare", "between": "peer_between"}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in DELEGATED:
        module = importlib.import_module(f".{DELEGATED[argv[0]]}", __package__)
        return module.main(argv[1:])
    args = parser().parse_args(argv)
    root = Path.cwd()
    try:
        return _run(args, root)
    except pending.PendingError as error:
        print(f"koibis {args.command}: {error}", file=sys.stderr)
        return 1
    except EXPECTED_ERRORS as error:
        print(f"koibis {args.command}: {_one_line(error)}", file=sys.stderr)
        return 1
    except OSError as error:
        # Print a missing or unwritable file as one line
        print(f"koibis {args.command}: {error.strerror or error}: {error.filename or ''}".rstrip(": "), file=sys.stderr)
        return 1


def _run(args, root: Path) -> int:
    if args.command == "judge":
        return judge.main([args.bench])

    if args.command == "release":
        written = release.release(root, args.build, args.update)
        print(f"released {len(written)} file(s) to {args.build / 'release'}" + (" and ibis/" if args.update else ""),
              file=sys.stderr)
        return 0

    if args.command == "report":
        report.write_reports(root, args.build)
        return 0

    if args.command == "pending":
        rows = pending.check(args.path)
        print(f"koibis pending: {args.path}: {len(rows)} row(s), {len(pending.liberty_rows(rows))} of them for a part "
              "left out of a written Liberty; no accuracy or fault row", file=sys.stderr)
        return 0

    if args.command == "peer":
        return _peer(root, args)

    if args.command == "standin-netlist":
        args.path.parent.mkdir(parents=True, exist_ok=True)
        args.path.write_text(kit.standin_netlist())
        print(f"koibis standin-netlist: {args.path} written", file=sys.stderr)
        return 0

    if args.command == "budget":
        pads = _names(args.pads, PADS, "pads") if args.pads else list(STUDY_PADS)
        return budget.run(root, pads, args.build, args.jobs)

    # Resolve pads and variants
    default_pads = release.cell_list(root / release.CONFIG) if args.command == "build" else STUDY_PADS
    pads = _names(args.pads, default_pads if args.pads is None else PADS, "pads")
    if args.chosen and args.variants:
        raise SystemExit("koibis: --chosen and --variants exclude each other")
    chosen = [release.chosen_method(root)] if args.chosen else _names(args.variants, variants.VARIANTS, "variants")

    if args.command == "build":
        return _summary(build.build(pads, chosen, args.build, args.jobs, release.COMMAND, root=root))
    return study.run(root, pads, chosen, args.build, args.jobs)


def _peer(root: Path, args) -> int:
    """CharLib on every output pad and corner, the pins' own runs, and the written Liberty."""
    columns = _names(args.corners, COLUMNS, "corners")
    rows = pending.check(root / pending.PENDING)
    if args.written_only:
        peer_liberty.write_libraries(args.build, columns, root / args.out, rows)
        return 0
    summary = peer.run_peer(columns, peer.PEER_PADS, args.jobs, sys.stderr, args.build)
    if not summary.ok:
        return 1
    costs = []
    found, edges = pin_caps.measure(peer.PEER_PADS, columns, args.build, args.jobs, sys.stderr, costs)
    pin_caps.write_capacitances(found, args.build / "peer" / "pin_caps.json", edges)
    peer_liberty.write_libraries(args.build, columns, root / args.out, rows)
    pins = costs[0]
    print(f"peer: CharLib {summary.core_seconds:.0f} core-s in {summary.wall_seconds:.0f} s, pin runs "
          f"{pins.core_seconds:.0f} core-s in {pins.wall_seconds:.0f} s, {summary.core_seconds + pins.core_seconds:.0f} "
          f"core-s in all on {args.jobs} jobs", file=sys.stderr)
    return 0


def _one_line(error: Exception) -> str:
    return " ".join(str(error).split())


def _summary(result) -> int:
    for failure in result.failures:
        print(f"failed: {failure}", file=sys.stderr)
    for line in result.left_out:
        print(f"no model: {line}", file=sys.stderr)
    print(f"built {len(result.models)} model(s), {len(result.failures)} failed run(s)", file=sys.stderr)
    return 1 if result.left_out else 0

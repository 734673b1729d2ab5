"""koibis command line."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from . import budget, build, ibis_read, judge, kit, pending, release, report, runner, slices, study, sweeps, variants
from .pads import PADS, STUDY_PADS

# Print these errors as one line
EXPECTED_ERRORS = (kit.KitError, release.ReleaseError, report.ReportError, ibis_read.IbisError, runner.DeckError,
                   variants.BuildError, judge.JudgeError, sweeps.MeasureError, runner.RunFailed, slices.SliceError)


def _names(text: str | None, known, what: str) -> list[str]:
    if text is None:
        return list(known)
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise SystemExit(f"koibis: unknown {what} {', '.join(unknown) or '(none given)'}; known: {', '.join(known)}")
    return names


def _jobs(value: str) -> int:
    try:
        jobs = int(value)
    except ValueError:
        jobs = 0
    if jobs < 1:
        raise argparse.ArgumentTypeError(f"--jobs takes a whole number of 1 or more, not {value!r}")
    return jobs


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
        sub.add_argument("--jobs", type=_jobs, default=os.cpu_count() or 1, help="ngspice runs at once")
        sub.add_argument("--build", type=Path, default=Path("build"))

    # Add the error budget
    sub = commands.add_parser("budget", help="typ only: choose each driver pad's gate slices on training loads and "
                                             "write the error budget on the locked loads to reports/budget.md")
    sub.add_argument("--pads", help=f"comma-separated pads (default: the driver pads of {', '.join(STUDY_PADS)})")
    sub.add_argument("--jobs", type=_jobs, default=os.cpu_count() or 1, help="ngspice runs at once")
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
    return top


def main(argv=None) -> int:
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


def _one_line(error: Exception) -> str:
    return " ".join(str(error).split())


def _summary(result) -> int:
    for failure in result.failures:
        print(f"failed: {failure}", file=sys.stderr)
    for line in result.left_out:
        print(f"no model: {line}", file=sys.stderr)
    print(f"built {len(result.models)} model(s), {len(result.failures)} failed run(s)", file=sys.stderr)
    return 1 if result.left_out else 0

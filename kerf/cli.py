# --------------------------------------------------------------------------
# cli.py  kerf command line
# --------------------------------------------------------------------------
import argparse
import os
import signal
import sys
import threading
from pathlib import Path

from kerf import cells, kit, results
from kerf.kit import ROOT, KitError
from kerf.cells import CellError
from kerf.files import FilesError
from kerf.library import LibraryError
from kerf.liberty import LibertyError
from kerf.liberty_files import LIB
from kerf.measure.edges import MeasureError
from kerf.results import ResultsError
from kerf.spice.raw import RawError
from kerf.spice.jobs import JobserverError
from kerf.spice.session import (SimulationError, on_interrupt, remove_run_folders,
                                 stop_sessions, stopping)

ERRORS = (KitError, CellError, FilesError, LibraryError, LibertyError, MeasureError,
          ResultsError, RawError, SimulationError, JobserverError)


def positive(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a count") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not a positive count")
    return value


def _show(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def _characterise(args):
    from kerf import characterise
    if args.point:
        data = characterise.characterise_point(args.cell, args.corner, args.point, args.jobs,
                                               args.results)
        print(_show(results.write(data, args.results)))
        return
    data = characterise.characterise(args.cell, args.corner, jobs=args.jobs,
                                     progress=lambda text: print(f"{args.cell} {args.corner}: {text}",
                                                                 flush=True))
    path = results.write(data, args.results)
    budget = data["budget"]
    print(f"{_show(path)}: {budget['cpu_seconds']} CPU-s, "
          f"{budget['sessions']} sessions ({budget['simulated_sessions']} simulated)")


def _histories(args):
    from kerf import characterise, histories
    data = characterise.compare_histories(
        args.cell, args.corner, jobs=args.jobs,
        progress=lambda text: print(f"{args.cell} {args.corner} histories: {text}", flush=True))
    path = histories.write(data, args.results)
    worst = data["worst"]
    words = {True: "the greatest over the histories", False: "from the preset start"}
    choice = "; ".join(f"{kind} {words[greatest]}"
                       for kind, greatest in data["greatest_kinds"].items())
    print(f"{_show(path)}: worst move {worst['move_ps']:+.3f} ps ({worst['history']} history, "
          f"{worst['figure']}); {choice}")


def _liberty_write(args):
    from kerf import liberty_files
    for path in liberty_files.write_cells(args.cell, args.corner, args.lib, args.results):
        print(_show(path))


def _liberty_merge(args):
    from kerf import liberty_files
    for corner in args.corner:
        print(_show(liberty_files.merge(corner, args.lib)))


def _liberty_parse(args):
    from kerf.liberty import parser, toolkit
    for path in args.file:
        library = parser.read(path)
        names = [cell.name for cell in toolkit.cells(library)]
        print(f"{path}: library {library.name}, {len(names)} cell{'' if len(names) == 1 else 's'}")


def _liberty_subset(args):
    from kerf.liberty import parser, toolkit, writer
    library = parser.read(args.file)
    chosen = toolkit.subset(library, args.cell, args.name)
    print(_show(writer.write(chosen, args.output)))


def _report(args):
    from kerf import report
    if not args.cell and not args.flops:
        raise CellError("kerf report: name a cell or give --flops")
    for name in args.cell:
        path = report.write(name, plots=not args.no_plots)
        print(path.relative_to(ROOT))
    if args.flops:
        print(report.flops().relative_to(ROOT))


def _bench(args):
    from kerf import bench
    data = bench.bench(args.cell, args.corner, jobs=args.jobs,
                       progress=lambda text: print(f"bench: {text}", flush=True))
    print()
    print(bench.table(data))
    print(_show(bench.write(data)))


def _steps(args):
    from kerf import steps
    data = steps.study(args.cell or steps.CELLS, args.corner, jobs=args.jobs,
                       progress=lambda text: print(f"steps: {text}", flush=True))
    print(steps.table(data))
    print(_show(steps.write(data)))


def _verify(args):
    from kerf import verify
    lines = []

    def out(line):
        print(line, flush=True)
        lines.append(line)

    if args.bench == "offgrid":
        points = verify.survey_points if args.survey else None
        where = f"kerf verify offgrid {args.cell}" + (f" {args.corner}" if args.corner else "")

        # the survey runs for minutes a cell and corner; the bench under signoff stays quiet
        def progress(text):
            print(f"{where}: {text}", file=sys.stderr, flush=True)

        verify.offgrid(args.cell, args.corner, args.lib, points=points, jobs=args.jobs, out=out,
                       progress=progress if args.survey else None)
    elif args.bench == "function":
        from kerf import function
        function.run(args.cell, args.corner, jobs=args.jobs, out=out)
    else:
        verify.definition(args.cell, args.corner, args.lib, jobs=args.jobs, out=out)
    if args.output:
        command = " ".join(["kerf", "verify", args.bench, args.cell]
                           + (["--corner", args.corner] if args.corner else [])
                           + (["--survey"] if args.survey else []))
        corner = args.corner or os.environ.get("SIGNOFF_CORNER")
        verify.write_report(args.output, command, lines,
                            results.load(args.cell, corner)["commit"])
        print(_show(args.output))


def _netlist(args):
    for name in args.cell:
        print(cells.write_netlist(name).relative_to(ROOT))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kerf", description="flip-flop and latch characteriser")
    commands = parser.add_subparsers(dest="command", required=True)
    corners = list(kit.corners())

    command = commands.add_parser("characterise", help="simulate one cell at one corner")
    command.add_argument("cell", help="a cell of cells/cells.toml")
    command.add_argument("--corner", required=True, choices=corners, help="corner to simulate")
    command.add_argument("--jobs", type=positive, help="parallel ngspice runs (default: cores)")
    command.add_argument("--results", type=Path, default=results.RESULTS, help="results folder")
    command.add_argument("--point", metavar="KIND:TABLE:CLOCK:DATA",
                         help="search one grid point again and write it into the results file")
    command.set_defaults(run=_characterise)

    command = commands.add_parser("histories",
                                  help="constraints under each starting history, at five points")
    command.add_argument("cell", help="a flop or latch of cells/cells.toml")
    command.add_argument("--corner", required=True, choices=corners, help="corner to simulate")
    command.add_argument("--jobs", type=positive, help="parallel ngspice runs (default: cores)")
    command.add_argument("--results", type=Path, default=results.RESULTS, help="results folder")
    command.set_defaults(run=_histories)

    liberty = commands.add_parser("liberty", help="write, merge, read and subset Liberty")
    actions = liberty.add_subparsers(dest="action", required=True)
    command = actions.add_parser("write", help="one file per cell and corner")
    command.add_argument("cell", nargs="*", help="cells to write (default: every cell with results)")
    command.add_argument("--corner", action="append", choices=corners, required=True,
                         help="corner to write; give it once for each corner")
    command.add_argument("--results", type=Path, default=results.RESULTS, help="results folder")
    command.add_argument("--lib", type=Path, default=LIB, help="Liberty folder")
    command.set_defaults(run=_liberty_write)
    command = actions.add_parser("merge", help="the library of one corner from its cell files")
    command.add_argument("--corner", action="append", choices=corners, required=True,
                         help="corner to merge; give it once for each corner")
    command.add_argument("--lib", type=Path, default=LIB, help="Liberty folder")
    command.set_defaults(run=_liberty_merge)
    command = actions.add_parser("parse", help="read Liberty files, check their tables")
    command.add_argument("file", nargs="+", type=Path)
    command.set_defaults(run=_liberty_parse)
    command = actions.add_parser("subset", help="a library of some cells of another")
    command.add_argument("file", type=Path, help="Liberty file to take the cells from")
    command.add_argument("cell", nargs="+", help="cells to keep, in this order")
    command.add_argument("--output", type=Path, required=True, help="Liberty file to write")
    command.add_argument("--name", help="library name (default: that of the file)")
    command.set_defaults(run=_liberty_subset)

    command = commands.add_parser("report", help="reference-point report and plots")
    command.add_argument("cell", nargs="*", help="cells to report")
    command.add_argument("--flops", action="store_true",
                         help="also write reports/flops.rst, the two flops side by side")
    command.add_argument("--no-plots", action="store_true")
    command.set_defaults(run=_report)

    command = commands.add_parser("bench", help="constraint search beside plain bisection")
    command.add_argument("--cell", default="kerf__dfntg_1")
    command.add_argument("--corner", default="tt_025C_1v80", choices=corners,
                         help="corner of the bench (default: tt_025C_1v80)")
    command.add_argument("--jobs", type=positive, help="parallel ngspice runs (default: cores)")
    command.set_defaults(run=_bench)

    command = commands.add_parser("steps", help="figures at the chosen steps against a 1 ps step")
    command.add_argument("cell", nargs="*", help="flops and latches (default: every one built)")
    command.add_argument("--corner", action="append", choices=corners,
                         help="corner; give it once for each (default: both)")
    command.add_argument("--jobs", type=positive, help="parallel ngspice runs (default: cores)")
    command.set_defaults(run=_steps)

    command = commands.add_parser("verify",
                                  help="off-grid, definition or function bench of one cell")
    command.add_argument("bench", choices=["offgrid", "definition", "function"])
    command.add_argument("cell", help="a flop or latch of cells/cells.toml")
    command.add_argument("--corner", choices=corners,
                         help="corner (default: $SIGNOFF_CORNER, as signoff sets it)")
    command.add_argument("--lib", type=Path, help="Liberty file (default: the merged library)")
    command.add_argument("--survey", action="store_true",
                         help="offgrid in every interval pair, where the table's bend predicts "
                              "the largest error, not at one point a table")
    command.add_argument("--output", type=Path, help="also write the lines to this report")
    command.add_argument("--jobs", type=positive, help="parallel ngspice runs (default: cores)")
    command.set_defaults(run=_verify)

    command = commands.add_parser("netlist", help="resolve cell netlists into build/netlists")
    command.add_argument("cell", nargs="+", help="cells whose netlists to resolve")
    command.set_defaults(run=_netlist)

    args = parser.parse_args(argv)

    # ngspice is killed in the handler, not after the main thread has waited for its workers
    handler = signal.getsignal(signal.SIGINT)
    catch = (handler is signal.default_int_handler
             and threading.current_thread() is threading.main_thread())
    if catch:
        signal.signal(signal.SIGINT, on_interrupt)
    try:
        try:
            args.run(args)
        except ERRORS as error:
            # a session that the interrupt ended can fail before the handler runs
            if stopping():
                raise KeyboardInterrupt from None
            print(f"kerf: error: {error}", file=sys.stderr)
            return 1
        except OSError as error:
            # a folder of build/ that cannot be made or written, named in one line
            if stopping():
                raise KeyboardInterrupt from None
            where = f"{error.filename}: " if error.filename else ""
            print(f"kerf: error: {where}{error.strerror or error}", file=sys.stderr)
            return 1
    except KeyboardInterrupt:
        if catch:
            signal.signal(signal.SIGINT, signal.SIG_IGN)
        stop_sessions()
        remove_run_folders()
        print("kerf: interrupted", file=sys.stderr)
        return 130
    finally:
        if catch:
            signal.signal(signal.SIGINT, handler)
    return 0


if __name__ == "__main__":
    sys.exit(main())

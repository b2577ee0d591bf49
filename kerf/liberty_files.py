# --------------------------------------------------------------------------
# liberty_files.py  per-cell and merged Liberty files under lib/
# --------------------------------------------------------------------------
from pathlib import Path

from kerf import cells, library, results
from kerf.kit import ROOT
from kerf.liberty import LibertyError, parser, toolkit, writer

LIB = ROOT / "lib"


def cell_path(name, corner, root=LIB):
    return Path(root) / corner / f"{name}.lib"


def merged_path(corner, root=LIB):
    return Path(root) / f"{library.library_name(corner)}.lib"


def built_cells(corner, root=results.RESULTS):
    """Cells of cells.toml that have a results file at CORNER, in cells.toml order."""
    return [name for name in cells.load() if results.path_of(name, corner, root).is_file()]


def write_cells(names, corners, root=LIB, results_root=results.RESULTS):
    """Per-cell files of NAMES (default: the built cells) at CORNERS.

    Every results file is read and turned into Liberty before the first file is
    written, so a cut or garbled one stops the run with lib/ unchanged.
    """
    built = []
    for corner in corners:
        for name in names or built_cells(corner, results_root):
            data = results.load(name, corner, results_root)
            built.append((library.cell_library(data), cell_path(name, corner, root)))
    return [writer.write(group, path) for group, path in built]


def write_cell(name, corner, root=LIB, results_root=results.RESULTS):
    return write_cells([name], [corner], root, results_root)[0]


def merge(corner, root=LIB):
    """The library of CORNER from the per-cell files of every cell of cells.toml.

    Each file is read as Liberty, so a cut or garbled one is refused with its
    file and line; a missing cell and a file of no cell are refused too.
    """
    folder = Path(root) / corner
    names = list(cells.load())
    present = {path.stem: path for path in sorted(folder.glob("*.lib"))}
    if not present:
        raise library.LibraryError(f"{folder}: no per-cell Liberty files")
    unknown = [name for name in present if name not in names]
    if unknown:
        raise library.LibraryError(f"{present[unknown[0]]}: {unknown[0]} is not a cell of "
                                   f"{cells.CELLS}")
    missing = [name for name in names if name not in present]
    if missing:
        raise library.LibraryError(f"{folder}: no Liberty file of cell {missing[0]}, which "
                                   f"{cells.CELLS} names")
    try:
        sources = [(present[name], parser.read(present[name])) for name in names]
        merged = toolkit.merge(sources, library.library_name(corner))
    except LibertyError as error:
        raise library.LibraryError(str(error)) from None
    return writer.write(merged, merged_path(corner, root))

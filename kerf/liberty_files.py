# --------------------------------------------------------------------------
# liberty_files.py  per-cell and merged Liberty files under lib/
# --------------------------------------------------------------------------
import re
from pathlib import Path

from kerf import cells, library, results
from kerf.files import write_text
from kerf.kit import ROOT
from kerf.liberty import writer

LIB = ROOT / "lib"


def cell_path(name, corner, root=LIB):
    return Path(root) / corner / f"{name}.lib"


def merged_path(corner, root=LIB):
    return Path(root) / f"{library.library_name(corner)}.lib"


def built_cells(corner, root=results.RESULTS):
    """Cells of cells.toml that have a results file at CORNER, in cells.toml order."""
    return [name for name in cells.load() if results.path_of(name, corner, root).is_file()]


def write_cell(name, corner, root=LIB, results_root=results.RESULTS):
    data = results.load(name, corner, results_root)
    return writer.write(library.cell_library(data), cell_path(name, corner, root))


_CELL = re.compile(r'^    cell \("([^"]+)"\) \{$', re.M)


def _split(path):
    """Header text and cell texts of a file written by the writer."""
    text = Path(path).read_text()
    starts = [match.start() for match in _CELL.finditer(text)]
    if not starts or not text.rstrip().endswith("}"):
        raise library.LibraryError(f"{path}: no cell group, or not written by kerf")
    head = text[:starts[0]]
    body = text[starts[0]:text.rstrip().rfind("}")]
    names = _CELL.findall(text)
    bounds = starts[1:] + [starts[0] + len(body)]
    pieces = [text[start:end] for start, end in zip(starts, bounds)]
    return head, list(zip(names, pieces))


def merge(corner, root=LIB):
    """One library of every per-cell file of CORNER; headers must be equal."""
    folder = Path(root) / corner
    order = list(cells.load())
    files = sorted(folder.glob("*.lib"),
                   key=lambda p: (order.index(p.stem) if p.stem in order else len(order), p.stem))
    if not files:
        raise library.LibraryError(f"{folder}: no per-cell Liberty files")
    head = None
    head_file = None
    seen = {}
    pieces = []
    for path in files:
        this_head, cell_pieces = _split(path)
        if head is None:
            head, head_file = this_head, path
        elif this_head != head:
            raise library.LibraryError(f"headers differ between {head_file} and {path}")
        for name, piece in cell_pieces:
            if name in seen:
                raise library.LibraryError(f"cell {name} is in both {seen[name]} and {path}")
            seen[name] = path
            pieces.append(piece)
    return write_text(merged_path(corner, root), head + "".join(pieces) + "}\n")

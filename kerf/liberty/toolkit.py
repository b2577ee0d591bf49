# --------------------------------------------------------------------------
# toolkit.py  subset and merge of parsed Liberty libraries
# --------------------------------------------------------------------------
from kerf.liberty import LibertyError
from kerf.liberty.compare import same
from kerf.liberty.model import Group


def cells(library):
    return library.groups("cell")


def header(library, name=None):
    """The library group without its cells, under NAME if given."""
    head = Group(library.kind, library.name if name is None else name)
    head.items = [item for item in library.items
                  if not (isinstance(item, Group) and item.kind == "cell")]
    return head


def _cell_name(group):
    return group.name[0] if isinstance(group.name, list) else group.name


def subset(library, names, name=None):
    """A library of the cells NAMES, in that order, with LIBRARY's header."""
    found = {_cell_name(cell): cell for cell in cells(library)}
    missing = [wanted for wanted in names if wanted not in found]
    if missing:
        raise LibertyError(f"library {library.name} has no cell {missing[0]}; it has "
                           f"{', '.join(found)}")
    result = header(library, name)
    result.items += [found[wanted] for wanted in names]
    return result


def merge(sources, name):
    """One library NAME from SOURCES, a list of (path, library).

    The headers must agree in everything but the library's name, and a cell
    may come from one source only; an error names both files.
    """
    if not sources:
        raise LibertyError("nothing to merge")
    first_path, first = sources[0]
    reference = header(first, name)
    owner = {}
    result = header(first, name)
    for path, library in sources:
        difference = same(reference, header(library, name))
        if difference:
            raise LibertyError(f"headers differ between {first_path} and {path}: {difference}")
        for cell in cells(library):
            cell_name = _cell_name(cell)
            if cell_name in owner:
                raise LibertyError(f"cell {cell_name} is in both {owner[cell_name]} and {path}")
            owner[cell_name] = path
            result.items.append(cell)
    return result

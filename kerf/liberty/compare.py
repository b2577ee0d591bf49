# --------------------------------------------------------------------------
# compare.py  item by item comparison of two libraries
# --------------------------------------------------------------------------
from kerf.liberty.model import Complex, Define, Group, Simple


def _names(group):
    if group.name is None:
        return ()
    if isinstance(group.name, str):
        return (group.name,)
    return tuple(group.name)


def _label(group):
    return f"{group.kind} ({', '.join(_names(group))})"


def _item(item):
    if isinstance(item, Group):
        return f"group {_label(item)}"
    if isinstance(item, Simple):
        return f"simple {item.name} : {item.value!r}"
    if isinstance(item, Complex):
        return f"complex {item.name}"
    if isinstance(item, Define):
        return f"define({item.name}, {item.group}, {item.type})"
    return repr(item)


def _differ(a, b):
    """Wording of the difference between two items, other than groups, or None."""
    if type(a) is not type(b) or getattr(a, "name", None) != getattr(b, "name", None):
        return f"{_item(a)} against {_item(b)}"
    if isinstance(a, Simple):
        if a.value != b.value or type(a.value) is not type(b.value):
            return f"{a.name} is {a.value!r} against {b.value!r}"
        if a.quoted != b.quoted:
            return f"{a.name} is quoted in one and not in the other"
    elif isinstance(a, Complex):
        if a.values != b.values:
            for number, (one, other) in enumerate(zip(a.values, b.values), 1):
                if one != other:
                    return f"{a.name} entry {number} is {one!r} against {other!r}"
            return f"{a.name} has {len(a.values)} values against {len(b.values)}"
        if a.quoted != b.quoted:
            return f"{a.name} is quoted in one and not in the other"
    elif isinstance(a, Define):
        if (a.group, a.type) != (b.group, b.type):
            return f"define {a.name} is for {a.group}, {a.type} against {b.group}, {b.type}"
    return None


def same(a, b, place=None):
    """First difference between groups A and B as text, or None if they agree.

    Kinds, names, quoting and values are compared in source order. Source text
    and line numbers are not, because a written file lays them out afresh.
    """
    place = place or _label(a)
    if a.kind != b.kind or _names(a) != _names(b):
        return f"{place}: group {_label(a)} against {_label(b)}"

    for number, (one, other) in enumerate(zip(a.items, b.items), 1):
        if isinstance(one, Group) and isinstance(other, Group):
            difference = same(one, other, f"{place} / {_label(one)}")
            if difference:
                return difference
            continue
        difference = _differ(one, other)
        if difference:
            return f"{place}: item {number}: {difference}"

    if len(a.items) != len(b.items):
        return f"{place}: {len(a.items)} items against {len(b.items)}"
    return None

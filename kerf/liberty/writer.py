# --------------------------------------------------------------------------
# writer.py  deterministic Liberty text writer
# --------------------------------------------------------------------------
from kerf import files
from kerf.liberty.model import Complex, Define, Group, Simple

INDENT = "    "


def number(value):
    """Fixed ten-digit form, as the kit writes its figures."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return f"{value:.10f}"


def _value(value, quoted):
    if isinstance(value, str):
        return f'"{value}"' if quoted else value
    return number(value)


def _lines(group, depth):
    pad = INDENT * depth
    names = [] if group.name is None else (
        [group.name] if isinstance(group.name, str) else list(group.name))
    name = ",".join(f'"{item}"' for item in names)
    yield f"{pad}{group.kind} ({name}) {{"
    for item in group.items:
        inner = INDENT * (depth + 1)
        if isinstance(item, Group):
            yield from _lines(item, depth + 1)
        elif isinstance(item, Simple):
            value = item.text if item.text is not None else _value(item.value, item.quoted)
            yield f"{inner}{item.name} : {value};"
        elif isinstance(item, Complex):
            yield from _complex(item, inner)
        elif isinstance(item, Define):
            yield f"{inner}define({item.name},{item.group},{item.type});"
    yield f"{pad}}}"


def _complex(item, pad):
    # source text of parsed items
    if item.text is not None:
        joiner = ", \\\n" + pad + INDENT if item.name == "values" else ", "
        yield f"{pad}{item.name}({joiner.join(item.text)});"
        return
    if item.name == "values" and item.values and isinstance(item.values[0], (list, tuple)):
        rows = ['"' + ", ".join(number(v) for v in row) + '"' for row in item.values]
        joiner = ", \\\n" + pad + INDENT
        yield f"{pad}values({joiner.join(rows)});"
        return
    if item.name.startswith("index_"):
        yield f'{pad}{item.name}("{", ".join(number(v) for v in item.values)}");'
        return
    parts = []
    for value in item.values:
        if isinstance(value, str):
            parts.append(f'"{value}"' if item.quoted else value)
        else:
            parts.append(number(value))
    yield f"{pad}{item.name}({', '.join(parts)});"


def text(group):
    return "\n".join(_lines(group, 0)) + "\n"


def write(group, path):
    """Write atomically, so a failed write leaves no half file."""
    return files.write_text(path, text(group))

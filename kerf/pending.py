# --------------------------------------------------------------------------
# pending.py  accuracy rows refused on signoff/pending
# --------------------------------------------------------------------------
import re
import sys
from pathlib import Path

from kerf.kit import ROOT

PENDING = ROOT / "signoff" / "pending"

# checks and items that gate accuracy and may never wait on the list
ACCURACY_CHECKS = ("arcs", "reference")
ACCURACY_ITEMS = {
    "spec": re.compile(r"^(offgrid_|definition_|paths)"),
    "goals": re.compile(r"^kit_median_error"),
}


class PendingError(Exception):
    pass


def rows(path=PENDING):
    """(key, reason) of every row; a row without a reason is garbled."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"{path}: {error.strerror}") from None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or ":" not in parts[0]:
            raise PendingError(f"{path}:{number}: garbled row {line!r}")
        found.append((parts[0], parts[1].strip()))
    return found


def accuracy(key):
    """True when KEY names, or by a wildcard covers, an accuracy check."""
    parts = key.split(":", 2)
    if parts[0] == "brief":
        return False
    check = parts[1] if len(parts) > 1 else "*"
    item = parts[2] if len(parts) > 2 else "*"
    if check == "*" or check in ACCURACY_CHECKS:
        return True
    pattern = ACCURACY_ITEMS.get(check)
    if pattern is None:
        return False
    return item.startswith("*") or bool(pattern.match(item))


def main(argv=None):
    path = Path((argv or sys.argv[1:] or [PENDING])[0])
    try:
        found = rows(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    refused = [key for key, _ in found if accuracy(key)]
    print(f"{path}: {len(found)} rows")
    for key, reason in found:
        mark = "REFUSED " if key in refused else ""
        print(f"  {mark}{key:55s} {reason}")
    if refused:
        print(f"pending: {len(refused)} rows of accuracy checks, which may not wait on the list",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

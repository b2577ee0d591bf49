# --------------------------------------------------------------------------
# histories.py  constraint figures under each starting history
# --------------------------------------------------------------------------
import json
import math
from pathlib import Path

from kerf import files, results
from kerf.measure import constraint
from kerf.measure.edges import MeasureError

FORMAT = 1

# a history that moves t_cq,min, setup or hold by more than this, in ns, makes
# the cell's constraints the greatest over the histories
THRESHOLD = 0.00025

# figures compared; the failing value and setup 2 are found only to 1 ps
COMPARED = ("far", "value")


class HistoryError(MeasureError):
    pass


def path_of(cell, corner, root=results.RESULTS):
    return Path(root) / corner / f"{cell}.histories.json"


def far(figures):
    """t_cq,min of a flop point, t_dq,min of a latch point."""
    return figures["tcq_min"] if "tcq_min" in figures else figures["tdq_far"]


# ----------------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------------
def moves(found, kind="setup"):
    """Each history's move of t_cq,min and of the constraint against the preset
    start, in ns, over the histories that KIND of constraint takes; FOUND maps
    each history to its figures."""
    if kind not in constraint.KIND_HISTORIES:
        raise HistoryError(f"no histories for a {kind!r} constraint")
    names = constraint.KIND_HISTORIES[kind]
    missing = [name for name in names if name not in found]
    if missing:
        raise HistoryError(f"no figures under the {missing[0]} history")
    moved = {}
    for name in names[1:]:
        moved[name] = {}
        for figure, pick in (("far", far), ("value", lambda figures: figures["value"])):
            try:
                ours, base = pick(found[name]), pick(found["preset"])
            except KeyError as error:
                raise HistoryError(f"{name} history lacks figure {error}") from None
            if not all(isinstance(value, (int, float)) and math.isfinite(value)
                       for value in (ours, base)):
                raise HistoryError(f"{name} history {figure} is not a finite number: "
                                   f"{ours!r} against {base!r}")
            moved[name][figure] = ours - base
    return moved


def decide(points, threshold=THRESHOLD):
    """(greatest, worst) over the compared points: whether any history moves a
    figure past THRESHOLD, and the largest move as (move, point index, history, figure)."""
    worst = None
    for index, point in enumerate(points):
        for name, figures in point["moves"].items():
            for figure, move in figures.items():
                if worst is None or abs(move) > abs(worst[0]):
                    worst = (move, index, name, figure)
    if worst is None:
        raise HistoryError("no compared points")
    return abs(worst[0]) > threshold, worst


def decide_kinds(points, threshold=THRESHOLD):
    """{kind: greatest} for each kind of constraint among the compared points, so a
    kind whose histories agree keeps the preset start though another's do not."""
    kinds = {}
    for point in points:
        kinds.setdefault(point.get("kind", "setup"), []).append(point)
    return {kind: decide(members, threshold)[0] for kind, members in sorted(kinds.items())}


def summary(compared, cell, corner, cost):
    """The comparison file's content: the compared points and the choice, for the
    cell and for each kind of constraint."""
    chosen, worst = decide(compared)
    return {
        "format": FORMAT,
        "generator": "kerf histories",
        "commit": results.commit(),
        "cell": cell,
        "corner": corner,
        "threshold_ps": THRESHOLD * 1e3,
        "greatest": chosen,
        "greatest_kinds": decide_kinds(compared),
        "worst": {"move_ps": worst[0] * 1e3, "point": worst[1], "history": worst[2],
                  "figure": worst[3]},
        "points": compared,
        "cost": cost,
    }


# ----------------------------------------------------------------------------
# files
# ----------------------------------------------------------------------------
def write(data, root=results.RESULTS):
    text = json.dumps(results._clean(data), indent=1) + "\n"
    return files.write_text(path_of(data["cell"], data["corner"], root), text)


def load(name, corner_name, root=results.RESULTS):
    path = path_of(name, corner_name, root)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise HistoryError(f"{path}: {error.strerror}; run kerf histories {name} --corner "
                           f"{corner_name} first") from None
    except json.JSONDecodeError as error:
        raise HistoryError(f"{path}: garbled at line {error.lineno}: {error.msg}") from None
    for key in ("format", "cell", "corner", "greatest", "points"):
        if key not in data:
            raise HistoryError(f"{path}: missing {key}")
    if data["format"] != FORMAT:
        raise HistoryError(f"{path}: format {data['format']}, expected {FORMAT}")
    if data["cell"] != name or data["corner"] != corner_name:
        raise HistoryError(f"{path}: holds {data['cell']} at {data['corner']}")
    if not isinstance(data["greatest"], bool):
        raise HistoryError(f"{path}: greatest is {data['greatest']!r}, not true or false")
    try:
        chosen, _ = decide(data["points"])
    except (KeyError, TypeError, AttributeError) as error:
        raise HistoryError(f"{path}: garbled compared point: {error}") from None
    if chosen != data["greatest"]:
        raise HistoryError(f"{path}: greatest is {data['greatest']}, but its moves say {chosen}")
    if "greatest_kinds" in data:
        kinds = decide_kinds(data["points"])
        if data["greatest_kinds"] != kinds:
            raise HistoryError(f"{path}: greatest_kinds is {data['greatest_kinds']}, but its "
                               f"moves say {kinds}")
    return data


def histories_of(name, corner_name, root=results.RESULTS):
    """{kind: histories} that each kind of the cell's constraints is searched under
    at the corner; a file from before the choice by kind decides for every kind."""
    data = load(name, corner_name, root)
    kinds = {point.get("kind", "setup") for point in data["points"]}
    chosen = data.get("greatest_kinds", {kind: data["greatest"] for kind in kinds})
    return {kind: list(constraint.KIND_HISTORIES[kind]) if chosen[kind] else ["preset"]
            for kind in sorted(kinds)}


def union(names):
    """The histories of NAMES ({kind: histories}) together, in their order."""
    return [name for name in constraint.HISTORIES
            if any(name in found for found in names.values())]

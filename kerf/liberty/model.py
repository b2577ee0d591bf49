# --------------------------------------------------------------------------
# model.py  Liberty groups and attributes, kept in order
# --------------------------------------------------------------------------
from dataclasses import dataclass, field


# Source text sits beside each parsed value so that the writer can give back
# the digits it read. The writer prefers it to the value, and it must be
# cleared when a parsed value is changed. It takes no part in equality.
@dataclass
class Simple:
    name: str
    value: object
    quoted: bool = False
    text: str | None = field(default=None, compare=False, repr=False)


@dataclass
class Complex:
    name: str
    values: list
    quoted: bool = True
    text: list | None = field(default=None, compare=False, repr=False)


@dataclass
class Define:
    name: str
    group: str
    type: str


@dataclass
class Group:
    kind: str
    name: str | list | None = None
    items: list = field(default_factory=list)
    line: int | None = field(default=None, compare=False, repr=False)

    def simple(self, name, value, quoted=False):
        self.items.append(Simple(name, value, quoted))
        return self

    def complex(self, name, values, quoted=True):
        self.items.append(Complex(name, list(values), quoted))
        return self

    def define(self, name, group, type):
        self.items.append(Define(name, group, type))
        return self

    def group(self, kind, name=None):
        child = Group(kind, name)
        self.items.append(child)
        return child

    def groups(self, kind=None):
        return [item for item in self.items if isinstance(item, Group)
                and (kind is None or item.kind == kind)]

    def attribute(self, name):
        for item in self.items:
            if isinstance(item, Simple) and item.name == name:
                return item.value
        return None

# --------------------------------------------------------------------------
# model.py  Liberty groups and attributes, kept in order
# --------------------------------------------------------------------------
from dataclasses import dataclass, field


@dataclass
class Simple:
    name: str
    value: object
    quoted: bool = False


@dataclass
class Complex:
    name: str
    values: list
    quoted: bool = True


@dataclass
class Group:
    kind: str
    name: str | None = None
    items: list = field(default_factory=list)

    def simple(self, name, value, quoted=False):
        self.items.append(Simple(name, value, quoted))
        return self

    def complex(self, name, values, quoted=True):
        self.items.append(Complex(name, list(values), quoted))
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

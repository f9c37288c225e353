import os


class InputError(Exception):
    def __init__(self, path, line, what):
        super().__init__(f"{path}:{line}: {what}" if line else f"{path}: {what}")


def shown(path):
    """A path as the user would type it from the working folder."""
    path = os.path.abspath(path)
    rel = os.path.relpath(path)
    return path if rel.startswith("..") else rel


def um(value):
    sign = "-" if value < 0 else ""
    return f"{sign}{abs(value) // 1000}.{abs(value) % 1000:03d}"


def layer_row(where, line, fields, layers):
    """Adds a rule table's 'layer NAME PURPOSE GDS_LAYER GDS_DATATYPE SOURCE' row to layers."""
    f = fields
    if len(f) != 6 or not f[3].isdigit() or not f[4].isdigit():
        raise InputError(where, line, "expected 'layer NAME PURPOSE GDS_LAYER GDS_DATATYPE SOURCE'")
    if (f[1], f[2]) in layers:
        raise InputError(where, line, f"second row for layer {f[1]} {f[2]}")
    layers[(f[1], f[2])] = (int(f[3]), int(f[4]))

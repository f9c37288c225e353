import os
import re


def nm(text):
    """Integer nm from a decimal um string, without floating point."""
    m = re.fullmatch(r"(-?)(\d+)(?:\.(\d{1,3}))?", text)
    assert m, f"not a decimal with at most three decimals: {text!r}"
    value = int(m.group(2)) * 1000 + int((m.group(3) or "").ljust(3, "0"))
    return -value if m.group(1) else value


def records(path):
    """(line, fields) of a '#'-commented, blank-separated text file."""
    out = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if fields:
            out.append((number, fields))
    return out


def written(out):
    """Files under a folder, relative to it, sorted; none when it does not exist."""
    if not os.path.exists(out):
        return []
    return sorted(os.path.relpath(os.path.join(d, f), out) for d, _, fs in os.walk(out) for f in fs)

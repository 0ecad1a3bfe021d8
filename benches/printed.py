# ---------------------------------------------------------------------------
#  printed.py    strict reader of the values that ngspice prints
# ---------------------------------------------------------------------------

import math
import os
import re

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class PrintedError(Exception):
    pass


# one 'name = value' line for each expected name, and nothing else
def read_printed(path, names):
    if not os.path.isfile(path):
        raise PrintedError(f"no file {path}: the ngspice run wrote nothing")
    values = {}
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            if not text.strip():
                continue
            match = LINE.match(text)
            if not match or match.group(1) not in names:
                raise PrintedError(f"{path}:{number}: unparsed line {text.strip()!r}")
            name, word = match.groups()
            if name in values:
                raise PrintedError(f"{path}:{number}: {name} given twice")
            try:
                value = float(word)
            except ValueError:
                raise PrintedError(f"{path}:{number}: {name} is not a number: {word!r}")
            if not math.isfinite(value):
                raise PrintedError(f"{path}:{number}: {name} is not finite: {word!r}")
            values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise PrintedError(f"{path}: missing {', '.join(missing)}")
    return values

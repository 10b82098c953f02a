"""Figures printed as 'name = number' lines by the decks, the flow's reports and the benches."""
import math
import re

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read(text, names, error=ValueError, source="the run", repeats_alike=False):
    """The figures in names, each a finite number printed once. With repeats_alike a figure may
    be printed again with the same value. A missing, repeated or garbled figure raises error."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in names:
            continue
        name, word = match[1], match[2]
        try:
            value = float(word)
        except ValueError:
            raise error(f"{source}: {name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise error(f"{source}: {name} = {word} is not finite")
        if name in found and not (repeats_alike and found[name] == value):
            raise error(f"{source} gives {name} twice, as {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{source} lacks {', '.join(missing)}")
    return found

# ------------------------------------------------------------------
# running.py: the bandgap's running state from the tc deck
# ------------------------------------------------------------------

import re
from pathlib import Path

DECK = Path(__file__).resolve().parent.parent / "benches" / "tc.sp"

PAIR = re.compile(r"v\((?:xdut\.)?([\w.]+)\)=(\{[^}\s]+\}|[-+0-9.eE]+)")


class RunningError(ValueError):
    pass


def state(deck=DECK):
    """{net: value} of every .nodeset of the deck, nets of the block's own top level ('xoa1.x1' inside an OTA)."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise RunningError(f"running state: {error}") from None
    values = {}
    for line in text.splitlines():
        if not line.lower().startswith(".nodeset"):
            continue
        words = line.split()[1:]
        pairs = [PAIR.fullmatch(word) for word in words]
        if not words or not all(pairs):
            raise RunningError(f"{deck}: unreadable nodeset line '{line}'")
        for found in pairs:
            net, value = found.groups()
            if net in values:
                raise RunningError(f"{deck}: net {net} is set twice")
            values[net] = value
    if not values:
        raise RunningError(f"{deck} sets no nodeset")
    return values

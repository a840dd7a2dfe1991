# ------------------------------------------------------------------
# geometry.py: boxes and cut rows on the 5 nm grid
# ------------------------------------------------------------------

import klayout.db as db


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def cut(x, y, size):
    """A square cut of one size centred on (x, y)."""
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def array_1d(lo, hi, size, space):
    """Centres of the most cuts of one size that fit in [lo, hi], centred, on the 5 nm grid."""
    pitch = size + space
    n = (hi - lo + space) // pitch
    if n < 1:
        return []
    span = n * pitch - space
    start = lo + (hi - lo - span) // 2 + size // 2
    start -= start % 5
    return [start + i * pitch for i in range(n)]


def round_up(value, step=10):
    """The next multiple of step at or above value."""
    return -(-value // step) * step


def edges_1d(lo, hi, size, space):
    """Lower edges of the most cuts of one size that fit in [lo, hi], centred, on the 5 nm grid."""
    pitch = size + space
    count = (hi - lo + space) // pitch
    span = count * pitch - space
    start = lo + (hi - lo - span) // 2
    start -= start % 5
    return [start + i * pitch for i in range(count)]

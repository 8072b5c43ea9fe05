# ----------------------------------------------------------------------------
# pattern.py   parser for matched device patterns
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from typing import Iterator

DUMMY = "D"


class PatternError(ValueError):
    """Pattern text or drawn fingers that do not describe a valid match."""


@dataclass(frozen=True)
class Pattern:
    text:    str
    rows:    tuple[str, ...]
    shares:  dict[str, int]
    columns: int

    def slots(self) -> Iterator[tuple[int, int, str, int]]:
        for row, letters in enumerate(self.rows):
            for column, letter in enumerate(letters):
                yield row, column, letter, self.shares[letter]


# ----------------------------------------------------------------- checks ---

def _check_fingers(fingers: dict[str, int]) -> None:
    if not isinstance(fingers, dict) or not fingers:
        raise PatternError("finger table must name at least one device")

    for device, count in fingers.items():
        letter = isinstance(device, str) and len(device) == 1 and "A" <= device <= "Z"
        if not letter or device == DUMMY:
            raise PatternError(
                f"device name {device!r} must be one upper-case letter other than {DUMMY}")
        if isinstance(count, bool) or not isinstance(count, int) or count <= 0:
            raise PatternError(f"device {device} finger count {count!r} is not a positive integer")


def _split_rows(text: str) -> tuple[str, ...]:
    if not isinstance(text, str) or not text:
        raise PatternError("pattern is empty")

    rows = tuple(text.split("/"))
    for index, row in enumerate(rows):
        if not row:
            raise PatternError(f"row {index} of pattern {text!r} is empty")

    width = len(rows[0])
    for index, row in enumerate(rows[1:], start=1):
        if len(row) != width:
            raise PatternError(
                f"row {index} {row!r} has {len(row)} slots but row 0 {rows[0]!r} has {width}")
    return rows


# ----------------------------------------------------------------- parser ---

def parse_pattern(text: str, fingers: dict[str, int]) -> Pattern:
    _check_fingers(fingers)
    rows = _split_rows(text)

    # slot counts
    counts: dict[str, int] = {}
    for row, letters in enumerate(rows):
        for column, letter in enumerate(letters):
            if letter != DUMMY and letter not in fingers:
                known = ", ".join(sorted(fingers))
                raise PatternError(
                    f"row {row} column {column} holds {letter!r}, "
                    f"which is neither a device ({known}) nor the dummy {DUMMY}")
            counts[letter] = counts.get(letter, 0) + 1

    # fingers per slot
    shares: dict[str, int] = {}
    for device in sorted(fingers):
        slots = counts.get(device, 0)
        if slots == 0:
            raise PatternError(f"device {device} never appears in pattern {text!r}")
        if fingers[device] % slots:
            raise PatternError(
                f"device {device} has {fingers[device]} fingers, "
                f"which do not divide over its {slots} slots")
        shares[device] = fingers[device] // slots
    if DUMMY in counts:
        shares[DUMMY] = 1

    return Pattern(text="/".join(rows), rows=rows, shares=shares, columns=len(rows[0]))

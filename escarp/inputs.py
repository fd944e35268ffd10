"""Input key checks"""
from __future__ import annotations

from collections.abc import Iterable


def unknown_keys(where: str, raw: dict, accepted: Iterable[str]) -> str | None:
    """The message for the keys of `raw` outside `accepted`, or None. `where` names the file and
    the table and starts the message; an empty `where` leaves it to the caller."""
    accepted = list(accepted)
    extra = [k for k in raw if k not in accepted]
    if not extra:
        return None
    head = f"{where}: " if where else ""
    noun = "key" if len(extra) == 1 else "keys"
    return f"{head}unknown {noun} {', '.join(repr(k) for k in extra)}; accepted: {', '.join(accepted)}"


def refuse_unknown(where: str, raw: object, accepted: Iterable[str], error: type[Exception]) -> None:
    """Raise `error` if `raw` is not a table, or holds a key outside `accepted`."""
    if not isinstance(raw, dict):
        head = f"{where}: " if where else ""
        raise error(f"{head}{raw!r} is not a table")
    message = unknown_keys(where, raw, accepted)
    if message:
        raise error(message)

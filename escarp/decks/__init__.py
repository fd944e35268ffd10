"""SPICE deck templates"""
from __future__ import annotations

import re
from importlib import resources

# Match placeholders and doubled braces
_TOKEN = re.compile(r"\{\{|\}\}|\{([a-z_][a-z0-9_]*)\}")


class DeckError(Exception):
    pass


def template(name: str) -> str:
    try:
        return resources.files(__package__).joinpath(f"{name}.sp").read_text()
    except FileNotFoundError as exc:
        raise DeckError(f"no deck template {name}.sp") from exc


def render_text(text: str, values: dict[str, object], name: str = "deck") -> str:
    # Refuse missing and unused values
    wanted = {m.group(1) for m in _TOKEN.finditer(text) if m.group(1)}
    missing = wanted - values.keys()
    extra = values.keys() - wanted
    if missing or extra:
        raise DeckError(f"{name}: placeholders missing {sorted(missing)}, unused {sorted(extra)}")

    def sub(m: re.Match) -> str:
        tok = m.group(0)
        if tok in ("{{", "}}"):
            return tok[0]
        return str(values[m.group(1)])

    return _TOKEN.sub(sub, text)


def render(name: str, **values: object) -> str:
    return render_text(template(name), values, name)


def option_line(reltol: float, method: str, **more: float) -> str:
    """Return the deck's .option line."""
    words = [f"reltol={reltol:g}", f"method={method}"] + [f"{k}={v:g}" for k, v in more.items()]
    return ".option " + " ".join(words)

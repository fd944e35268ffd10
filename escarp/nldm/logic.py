"""Cell logic and state machine"""
from __future__ import annotations

import itertools
import re
from collections import deque
from dataclasses import dataclass

from ..cells import Cell, CellError


# Evaluate Liberty Boolean expressions

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])|(?P<op>[!'&*|+^()]))")


def _tokens(expr: str) -> list[str]:
    out, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m or m.end() == pos:
            raise CellError(f"expression {expr!r}: cannot read at {expr[pos:]!r}")
        out.append(m.group("name") or m.group("const") or m.group("op"))
        pos = m.end()
        while pos < len(expr) and expr[pos].isspace():
            pos += 1
    return out


def evaluate(expr: str, levels: dict[str, int]) -> int:
    """Return the value (0/1) of a Liberty Boolean expression; every name must have a level."""
    tokens = _tokens(expr)
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def primary() -> int:
        t = peek()
        if t is None:
            raise CellError(f"expression {expr!r}: ends early")
        take()
        if t == "!":
            v = 1 - primary()
        elif t == "(":
            v = disj()
            if peek() != ")":
                raise CellError(f"expression {expr!r}: unbalanced parentheses")
            take()
        elif t in ("0", "1"):
            v = int(t)
        elif re.fullmatch(r"[A-Za-z_]\w*", t):
            if t not in levels:
                raise CellError(f"expression {expr!r}: no level for {t}")
            v = int(levels[t])
        else:
            raise CellError(f"expression {expr!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def conj() -> int:
        v = primary()
        while peek() is not None and (peek() in ("&", "*") or peek() == "!" or peek() == "("
                                      or re.fullmatch(r"[A-Za-z_]\w*|[01]", peek())):
            if peek() in ("&", "*"):
                take()
            v &= primary()
        return v

    def xor() -> int:
        v = conj()
        while peek() == "^":
            take()
            v ^= conj()
        return v

    def disj() -> int:
        v = xor()
        while peek() in ("|", "+"):
            take()
            v |= xor()
        return v

    v = disj()
    if pos != len(tokens):
        raise CellError(f"expression {expr!r}: unexpected {tokens[pos]!r}")
    return v


# Model the cell's state machine

@dataclass(frozen=True)
class State:
    inputs: tuple[tuple[str, int], ...]     # in cell order
    stored: int
    outputs: tuple[tuple[str, int], ...]    # in cell order
    when: str

    @property
    def levels(self) -> dict[str, int]:
        return dict(self.inputs)


class Machine:
    """Inputs, the stored bit and the transition rule of one cell."""

    def __init__(self, cell: Cell):
        self.cell = cell
        self.inputs = [p["name"] for p in cell.pins if p["direction"] == "input"]
        self.outputs = [p for p in cell.pins if p["direction"] == "output"]
        g = cell.groups
        kinds = [k for k in ("ff", "latch", "statetable") if k in g]
        if len(kinds) != 1:
            raise CellError(f"{cell.name}: needs exactly one of ff, latch, statetable (has {kinds})")
        self.kind = kinds[0]
        group = g[self.kind]
        if self.kind in ("ff", "latch"):
            names = list(group["names"])
            self.bit, self.bit_n = names[0], names[1]
        else:
            internal = list(group["internal"])
            if len(internal) != 1:
                raise CellError(f"{cell.name}: statetable with {len(internal)} internal nodes; one is handled")
            self.bit, self.bit_n = internal[0], None
            if list(group["inputs"]) != [p for p in group["inputs"] if p in self.inputs]:
                raise CellError(f"{cell.name}: statetable inputs {group['inputs']} are not all input pins")
            self.rows = self._rows(group["table"], len(group["inputs"]))
        if self.kind == "ff":
            clk = group["clocked_on"].strip()
            m = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)\s*('?)", clk)
            if not m or m[2] not in self.inputs:
                raise CellError(f"{cell.name}: clocked_on {clk!r}: a single input pin (or its complement) is handled")
            self.clock = m[2]
            self.active = 0 if (m[1] or m[3]) else 1       # level after the clock edge
        self.group = group

    def _rows(self, table: str, n_in: int) -> list[tuple[list[str], str, str]]:
        rows = []
        for raw in table.split(","):
            parts = [p.split() for p in raw.split(":")]
            row = f"{self.cell.name}: statetable row {raw.strip()!r}"
            if len(parts) != 3 or len(parts[0]) != n_in or len(parts[1]) != 1 or len(parts[2]) != 1:
                raise CellError(f"{row}: not '<{n_in} inputs> : <cur> : <next>'")
            ins, (cur,), (nxt,) = parts
            if any(t not in ("L", "H", "-") for t in ins + [cur]) or nxt not in ("L", "H", "N"):
                raise CellError(f"{row}: only L H - and next L H N are handled")
            rows.append((ins, cur, nxt))
        return rows

    def _env(self, combo: dict[str, int], bit: int) -> dict[str, int]:
        env = dict(combo)
        env[self.bit] = bit
        if self.bit_n:
            env[self.bit_n] = 1 - bit
        return env

    def _level_next(self, combo: dict[str, int], bit: int) -> int:
        """Return the stored bit after the inputs settle at `combo`, with no edge."""
        if self.kind == "statetable":
            want = [combo[p] for p in self.group["inputs"]]
            for ins, cur, nxt in self.rows:
                if all(t == "-" or (t == "H") == bool(v) for t, v in zip(ins, want)) and \
                        (cur == "-" or (cur == "H") == bool(bit)):
                    return bit if nxt == "N" else int(nxt == "H")
            raise CellError(f"{self.cell.name}: no statetable row for {combo}, {self.bit}={bit}")
        env = self._env(combo, bit)
        if self.kind == "latch":
            if evaluate(self.group["enable"], env):
                return evaluate(self.group["data_in"], env)
            return bit

        # Apply asynchronous clear or preset
        clear = self.group.get("clear")
        preset = self.group.get("preset")
        if clear and evaluate(clear, env):
            return 0
        if preset and evaluate(preset, env):
            return 1
        return bit

    def step(self, before: dict[str, int], after: dict[str, int], bit: int) -> int:
        """Return the stored bit after one pin moves the inputs from `before` to `after`."""
        if self.kind == "ff" and before[self.clock] != self.active and after[self.clock] == self.active:
            bit = evaluate(self.group["next_state"], self._env(after, bit))
        return self._level_next(after, bit)

    def allowed(self, combo: dict[str, int]) -> list[int]:
        """Return the stored bits that can stand at `combo`."""
        return sorted({self._level_next(combo, b) for b in (0, 1)})

    def outputs_at(self, combo: dict[str, int], bit: int) -> tuple[tuple[str, int], ...]:
        env = self._env(combo, bit)
        out = []
        for p in self.outputs:
            f = p.get("function") or p.get("state_function")
            if not f:
                raise CellError(f"{self.cell.name}: output {p['name']} has no function")
            out.append((p["name"], evaluate(f, env)))
        return tuple(out)

    def state(self, combo: dict[str, int], bit: int) -> State:
        if set(combo) != set(self.inputs):
            raise CellError(f"{self.cell.name}: levels {combo} are not every input {self.inputs}")
        if bit not in self.allowed(combo):
            raise CellError(f"{self.cell.name}: {self.bit}={bit} cannot stand at {combo}")
        outs = self.outputs_at(combo, bit)
        ins = tuple((p, int(combo[p])) for p in self.inputs)
        when = "&".join(n if v else f"!{n}" for n, v in ins + outs)
        return State(ins, bit, outs, when)

    def states(self) -> list[State]:
        """Return every state the cell can hold, by inputs in binary order, then the stored bit."""
        out = []
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            combo = dict(zip(self.inputs, levels))
            for b in self.allowed(combo):
                out.append(self.state(combo, b))
        whens = [s.when for s in out]
        dup = sorted({w for w in whens if whens.count(w) > 1})
        if dup:
            raise CellError(f"{self.cell.name}: states that the pins cannot tell apart: {dup}")
        return out

    def path_to(self, target: State, start: dict[str, int] | None = None) -> list[dict[str, int]]:
        """Return the shortest sequence of input levels, one pin changing a step, from `start` (every
        input 0, stored bit unknown) to `target`; the first entry is `start`."""
        start = dict(start or {p: 0 for p in self.inputs})
        key = lambda combo: tuple(combo[p] for p in self.inputs)
        first = (key(start), frozenset(self.allowed(start)))
        goal = (key(dict(target.inputs)), frozenset({target.stored}))
        prev = {first: None}
        todo = deque([first])
        while todo:
            node = todo.popleft()
            if node == goal:
                seq = []
                while node is not None:
                    seq.append(dict(zip(self.inputs, node[0])))
                    node = prev[node]
                return seq[::-1]
            combo = dict(zip(self.inputs, node[0]))
            for p in self.inputs:
                nxt = dict(combo)
                nxt[p] = 1 - nxt[p]
                bits = frozenset(self.step(combo, nxt, b) for b in node[1])
                n2 = (key(nxt), bits)
                if n2 not in prev:
                    prev[n2] = node
                    todo.append(n2)
        raise CellError(f"{self.cell.name}: state {target.when} cannot be reached from {start}")

    def cycle(self, pin: str, side: dict[str, int], quiet: bool) -> tuple[State, State]:
        """Return the states before and after a rise of `pin` in a repeating 0 -> 1 -> 0 cycle, a quiet
        one and stored bit 0 first; with `quiet`, raise CellError if every cycle moves an output."""
        if pin not in self.inputs:
            raise CellError(f"{self.cell.name}: {pin} is not an input")
        missing = [p for p in self.inputs if p != pin and p not in side]
        if missing or pin in side:
            raise CellError(f"{self.cell.name}: side state {side} for {pin}: give every other input, not {pin}")
        lo = {**{p: int(side[p]) for p in self.inputs if p != pin}, pin: 0}
        hi = {**lo, pin: 1}
        found = []
        for b0 in self.allowed(lo):
            b1 = self.step(lo, hi, b0)
            if self.step(hi, lo, b1) != b0:
                continue
            s0, s1 = self.state(lo, b0), self.state(hi, b1)
            found.append((s0.outputs != s1.outputs, b0, s0, s1))
        if not found:
            raise CellError(f"{self.cell.name}: no repeating {pin} cycle at {side}")
        found.sort(key=lambda f: (f[0], f[1]))
        if quiet and found[0][0]:
            raise CellError(f"{self.cell.name}: every {pin} cycle at {side} moves an output")
        return found[0][2], found[0][3]

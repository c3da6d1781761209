"""The six cell kinds: pins, function (the kit Liberty's function string), static states, output level.

A static input state is a full assignment of the inputs. It is named s<bits> with the bits in the kit
Liberty's input-pin order (NAND2xp5 s01: A=0, B=1) and carries a Liberty `when` string ("!A & B").
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from nequa.kit import KitError, split_cell_name


@dataclass(frozen=True)
class CellKind:
    kind: str
    inputs: tuple[str, ...]   # in the kit Liberty's pin order
    output: str
    function: str             # the kit Liberty's function string for the output


KINDS = {
    "INVx1": CellKind("INVx1", ("A",), "Y", "!A"),
    "BUFx4": CellKind("BUFx4", ("A",), "Y", "A"),
    "NAND2xp5": CellKind("NAND2xp5", ("A", "B"), "Y", "(!A) + (!B)"),
    "AOI22xp33": CellKind("AOI22xp33", ("A1", "A2", "B1", "B2"), "Y",
                          "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)"),
    "XOR2xp5": CellKind("XOR2xp5", ("A", "B"), "Y", "(A * !B) + (!A * B)"),
    "MAJIxp5": CellKind("MAJIxp5", ("A", "B", "C"), "Y", "(!A * !B) + (!A * !C) + (!B * !C)"),
}


def kind_of(cell: str) -> CellKind:
    kind, _ = split_cell_name(cell)
    if kind not in KINDS:
        raise KitError(f"unknown cell '{cell}': NEQUA knows {', '.join(KINDS)}")
    return KINDS[kind]


# --- Liberty Boolean expressions -------------------------------------------------------------------
# Operators as Liberty writes them: ! and postfix ' (not), * & and juxtaposition (and), + | (or), ^ (xor).

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]\.]*)|([01])|(.))")


def _tokens(expr: str) -> list[str]:
    out = []
    pos = 0
    expr = expr.strip()
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m or m.end() == pos:
            break
        tok = m.group(1) or m.group(2) or m.group(3)
        if tok is not None and not tok.isspace():
            out.append(tok)
        pos = m.end()
    return out


class _Parser:
    def __init__(self, expr: str):
        self.expr = expr
        self.toks = _tokens(expr)
        self.i = 0

    def fail(self, why: str):
        raise ValueError(f"garbled Liberty function \"{self.expr}\": {why}")

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else None

    def take(self):
        tok = self.peek()
        self.i += 1
        return tok

    def parse(self):
        if not self.toks:
            self.fail("empty")
        node = self.or_()
        if self.peek() is not None:
            self.fail(f"unexpected '{self.peek()}'")
        return node

    # Liberty's precedence, highest first: ! and ', then ^, then * & and juxtaposition, then + |.
    def or_(self):
        node = self.and_()
        while self.peek() in ("+", "|"):
            self.take()
            node = ("or", node, self.and_())
        return node

    def and_(self):
        node = self.xor_()
        while True:
            tok = self.peek()
            if tok in ("*", "&"):
                self.take()
                node = ("and", node, self.xor_())
            elif tok is not None and (tok in ("!", "(") or re.match(r"[A-Za-z_01]", tok)):
                node = ("and", node, self.xor_())   # juxtaposition is AND in Liberty
            else:
                return node

    def xor_(self):
        node = self.unary()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.unary())
        return node

    def unary(self):
        tok = self.take()
        if tok is None:
            self.fail("ends too early")
        if tok == "!":
            node = ("not", self.unary())
        elif tok == "(":
            node = self.or_()
            if self.take() != ")":
                self.fail("missing ')'")
        elif tok in ("0", "1"):
            node = ("const", tok == "1")
        elif re.match(r"[A-Za-z_]", tok):
            node = ("pin", tok)
        else:
            self.fail(f"unexpected '{tok}'")
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node


def parse_function(expr: str):
    return _Parser(expr).parse()


def evaluate(expr: str, values: dict[str, bool]) -> bool:
    def ev(node):
        op = node[0]
        if op == "pin":
            if node[1] not in values:
                raise ValueError(f"Liberty function \"{expr}\" names pin {node[1]}, which has no value")
            return bool(values[node[1]])
        if op == "const":
            return node[1]
        if op == "not":
            return not ev(node[1])
        a, b = ev(node[1]), ev(node[2])
        return {"and": a and b, "or": a or b, "xor": a != b}[op]
    return ev(parse_function(expr))


def pins_of(expr: str) -> set[str]:
    found = set()

    def walk(node):
        if node[0] == "pin":
            found.add(node[1])
        elif node[0] in ("not",):
            walk(node[1])
        elif node[0] in ("and", "or", "xor"):
            walk(node[1])
            walk(node[2])
    walk(parse_function(expr))
    return found


# --- static states ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    name: str                 # s01
    values: tuple[tuple[str, int], ...]

    @property
    def when(self) -> str:
        return " & ".join(p if v else f"!{p}" for p, v in self.values)

    def as_dict(self) -> dict[str, bool]:
        return {p: bool(v) for p, v in self.values}


def static_states(inputs: tuple[str, ...] | list[str]) -> list[State]:
    states = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        states.append(State("s" + "".join(str(b) for b in bits), tuple(zip(inputs, bits))))
    return states


def output_high(kind: CellKind, state: State) -> bool:
    return evaluate(kind.function, state.as_dict())


def strike_for(level_high: bool) -> str:
    """The strike that can upset a node: an n-strike discharges a high node, a p-strike charges a low one."""
    return "n" if level_high else "p"

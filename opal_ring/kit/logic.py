# ----------------------------------------------------------------------
# logic.py    Liberty functions and side-input states
# ----------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass

from ..errors import OpalError

State = tuple[tuple[str, int], ...]

# A single-input cell has no holding state, so its held figure is taken with the output clamped.
CLAMPED: State = (("clamped_output", 1),)

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][\w\[\]]*)|(?P<const>[01])|(?P<op>[!()&|*+^'])|(?P<space>))")


# ----------------------------------------------------------------------
# Function parser
# ----------------------------------------------------------------------

class Function:
    """A Liberty boolean function, evaluated over named inputs."""

    def __init__(self, text: str):
        self.text = text
        self._tokens = self._lex(text)
        self._at = 0
        self._tree = self._or()
        if self._at != len(self._tokens):
            raise OpalError(f"function {text!r}: unexpected {self._tokens[self._at][1]!r}")
        self.inputs = sorted(self._names(self._tree))

    @staticmethod
    def _lex(text):
        tokens, at = [], 0
        while at < len(text):
            match = _TOKEN.match(text, at)
            if not match or match.end() == at:
                if text[at:].strip():
                    raise OpalError(f"function {text!r}: cannot read {text[at:]!r}")
                break
            at = match.end()
            for kind in ("name", "const", "op"):
                if match.group(kind) is not None:
                    tokens.append((kind, match.group(kind)))
        return tokens

    def _peek(self):
        return self._tokens[self._at] if self._at < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self._at += 1
        return token

    def _or(self):
        terms = [self._xor()]
        while self._peek()[1] in ("|", "+"):
            self._take()
            terms.append(self._xor())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def _xor(self):
        terms = [self._and()]
        while self._peek()[1] == "^":
            self._take()
            terms.append(self._and())
        return ("xor", terms) if len(terms) > 1 else terms[0]

    def _and(self):
        terms = [self._unary()]
        while True:
            kind, value = self._peek()
            if value in ("&", "*"):
                self._take()
                terms.append(self._unary())
            elif kind in ("name", "const") or value in ("!", "("):
                terms.append(self._unary())
            else:
                break
        return ("and", terms) if len(terms) > 1 else terms[0]

    def _unary(self):
        kind, value = self._take()
        if value == "!":
            node = ("not", self._unary())
        elif value == "(":
            node = self._or()
            if self._take()[1] != ")":
                raise OpalError(f"function {self.text!r}: missing )")
        elif kind == "name":
            node = ("name", value)
        elif kind == "const":
            node = ("const", int(value))
        else:
            raise OpalError(f"function {self.text!r}: unexpected {value!r}")
        while self._peek()[1] == "'":
            self._take()
            node = ("not", node)
        return node

    def _names(self, node):
        kind, body = node
        if kind == "name":
            return {body}
        if kind == "const":
            return set()
        if kind == "not":
            return self._names(body)
        return set().union(*(self._names(term) for term in body))

    def __call__(self, levels: dict[str, int]) -> int:
        return self._eval(self._tree, levels)

    def _eval(self, node, levels):
        kind, body = node
        if kind == "name":
            if body not in levels:
                raise OpalError(f"function {self.text!r}: no level given for {body}")
            return int(bool(levels[body]))
        if kind == "const":
            return body
        if kind == "not":
            return 1 - self._eval(body, levels)
        values = [self._eval(term, levels) for term in body]
        if kind == "and":
            return int(all(values))
        if kind == "or":
            return int(any(values))
        return sum(values) % 2


# ----------------------------------------------------------------------
# Side-input states
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class PinStates:
    pin: str
    sensitizing: tuple[State, ...]
    holding: tuple[State, ...]
    sense: str                       # negative_unate, positive_unate or non_unate


def state_text(state: State) -> str:
    if state == CLAMPED:
        return "output clamped"
    return " ".join(f"{pin}={level}" for pin, level in state) or "-"


def when_text(state: State) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in state)


def side_states(function: Function, inputs: list[str], pin: str) -> PinStates:
    if pin not in inputs:
        raise OpalError(f"{pin} is not an input; inputs are {', '.join(inputs)}")
    others = [name for name in inputs if name != pin]
    sensitizing, holding, senses = [], [], set()
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = tuple(zip(others, levels))
        low = function(dict(state) | {pin: 0})
        high = function(dict(state) | {pin: 1})
        if low == high:
            holding.append(state)
        else:
            sensitizing.append(state)
            senses.add("positive_unate" if high else "negative_unate")
    if not sensitizing:
        raise OpalError(f"{function.text!r} never follows {pin}")
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    return PinStates(pin, tuple(sensitizing), tuple(holding), sense)


def vectors(inputs: list[str]):
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, levels))

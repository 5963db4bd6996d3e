# ----------------------------------------------------------------------------
# logic.py  Liberty function expressions and arc senses
# ----------------------------------------------------------------------------
import itertools
import re

from .. import VulpineError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!()&|^*+'])|(\S))")


class Function:
    """A Boolean function in Liberty's syntax: ! ' ^ & * | + and parentheses."""

    def __init__(self, text, where):
        self.text, self.where = text, where
        self.tokens = self._tokens(text)
        self.inputs = tuple(dict.fromkeys(token for token in self.tokens if token[0].isalpha() or token[0] == "_"))
        self.tree = self._parse()

    # Parsing
    def _tokens(self, text):
        tokens = []
        for match in TOKEN.finditer(text):
            if match[3]:
                raise VulpineError(f"{self.where}: function {text!r} holds {match[3]!r}")
            tokens.append(match[1] or match[2])
        if not tokens:
            raise VulpineError(f"{self.where}: function is empty")
        return tokens

    def _parse(self):
        self.position = 0
        tree = self._or()
        if self.position != len(self.tokens):
            raise VulpineError(f"{self.where}: function {self.text!r} does not parse after {' '.join(self.tokens[:self.position])!r}")
        return tree

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise VulpineError(f"{self.where}: function {self.text!r} ends too early")
        self.position += 1
        return token

    def _or(self):
        tree = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            tree = ("or", tree, self._and())
        return tree

    def _and(self):
        tree = self._xor()
        while self._peek() in ("&", "*") or self._starts_term():
            if self._peek() in ("&", "*"):
                self._take()
            tree = ("and", tree, self._xor())
        return tree

    def _starts_term(self):
        # Liberty reads two terms side by side as their AND.
        token = self._peek()
        return token is not None and (token in ("(", "!") or token[0].isalpha() or token[0] == "_")

    def _xor(self):
        tree = self._not()
        while self._peek() == "^":
            self._take()
            tree = ("xor", tree, self._not())
        return tree

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("not", self._not())
        tree = self._atom()
        while self._peek() == "'":
            self._take()
            tree = ("not", tree)
        return tree

    def _atom(self):
        token = self._take()
        if token == "(":
            tree = self._or()
            if self._peek() != ")":
                raise VulpineError(f"{self.where}: function {self.text!r} has an unclosed parenthesis")
            self._take()
            return tree
        if token[0].isalpha() or token[0] == "_":
            return ("pin", token)
        raise VulpineError(f"{self.where}: function {self.text!r} has {token!r} where a pin belongs")

    # Evaluation
    def __call__(self, levels):
        return self._value(self.tree, levels)

    def _value(self, tree, levels):
        kind = tree[0]
        if kind == "pin":
            if tree[1] not in levels:
                raise VulpineError(f"{self.where}: no level given for pin {tree[1]}")
            return bool(levels[tree[1]])
        if kind == "not":
            return not self._value(tree[1], levels)
        left, right = self._value(tree[1], levels), self._value(tree[2], levels)
        return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def side_states(function, pin, inputs):
    """Levels of the other inputs under which the pin switches the output."""
    others = [name for name in inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        if function(state | {pin: 0}) != function(state | {pin: 1}):
            states.append(state)
    return states


def sense(function, pin, inputs):
    """positive_unate, negative_unate or non_unate, over the sensitising side states."""
    senses = {function(state | {pin: 1}) for state in side_states(function, pin, inputs)}
    if not senses:
        raise VulpineError(f"{function.where}: the output does not depend on {pin}")
    if senses == {True}:
        return "positive_unate"
    if senses == {False}:
        return "negative_unate"
    return "non_unate"

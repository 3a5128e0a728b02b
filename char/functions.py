import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


class FunctionError(Exception):
    pass


def tokens(expression):
    found = []
    at = 0
    text = expression.rstrip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise FunctionError(f"cannot read '{text[at:]}' in function '{expression}'")
        found.append(match[1] or match[2] or match[3])
        at = match.end()
    if not found:
        raise FunctionError("empty function")
    return found


class Parser:
    """Liberty functions with ! & ^ | and parentheses, binding in that order."""

    def __init__(self, expression):
        self.expression = expression
        self.tokens = tokens(expression)
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise FunctionError(f"function '{self.expression}' ends too early")
        self.at += 1
        return token

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise FunctionError(f"unexpected '{self.peek()}' in function '{self.expression}'")
        return tree

    def either(self):
        tree = self.differ()
        while self.peek() == "|":
            self.take()
            tree = ("|", tree, self.differ())
        return tree

    def differ(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("^", tree, self.both())
        return tree

    def both(self):
        tree = self.single()
        while self.peek() == "&":
            self.take()
            tree = ("&", tree, self.single())
        return tree

    def single(self):
        token = self.take()
        if token == "!":
            return ("!", self.single())
        if token == "(":
            tree = self.either()
            if self.take() != ")":
                raise FunctionError(f"unclosed parenthesis in function '{self.expression}'")
            return tree
        if token in ("0", "1"):
            return ("const", int(token))
        if token in "&|^)":
            raise FunctionError(f"unexpected '{token}' in function '{self.expression}'")
        return ("pin", token)


def parse(expression):
    return Parser(expression).parse()


def evaluate(tree, values):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"pin {tree[1]} has no value")
        return values[tree[1]]
    if kind == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def pins(tree):
    """Pin names in order of first appearance."""
    if tree[0] == "pin":
        return [tree[1]]
    found = []
    for branch in tree[1:]:
        if isinstance(branch, tuple):
            found += [name for name in pins(branch) if name not in found]
    return found


def sensitising_states(tree, pin, inputs):
    """Each state of the other inputs in which the pin moves the output, with the sense there."""
    others = [name for name in inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low = evaluate(tree, {**side, pin: 0})
        high = evaluate(tree, {**side, pin: 1})
        if low != high:
            states.append((side, "positive_unate" if high else "negative_unate"))
    return states


def timing_sense(states):
    senses = {sense for _, sense in states}
    if len(senses) != 1:
        raise FunctionError("a non-unate arc needs a when condition for each sense, which the characteriser does not write")
    return senses.pop()

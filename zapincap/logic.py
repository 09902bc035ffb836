import re

_token = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()*+'])")


class FunctionError(ValueError):
    pass


def _tokens(text):
    position = 0
    tokens = []
    text = text.strip()
    while position < len(text):
        match = _token.match(text, position)
        if not match:
            raise FunctionError(f"cannot read function {text!r} at {text[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return tokens


def parse(function):
    """Tree of a Liberty function string: ("pin", name), ("not", x) or (operator, left, right)."""
    tokens = _tokens(function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def expression():
        node = term()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, term())
        return node

    def term():
        node = exclusive()
        while peek() not in (None, ")", "|", "+"):
            if peek() in ("&", "*"):
                take()
            node = ("and", node, exclusive())
        return node

    def exclusive():
        node = factor()
        while peek() == "^":
            take()
            node = ("xor", node, factor())
        return node

    def factor():
        token = take()
        if token is None:
            raise FunctionError(f"function {function!r} ends early")
        if token == "!":
            node = ("not", factor())
        elif token == "(":
            node = expression()
            if take() != ")":
                raise FunctionError(f"function {function!r} has an unclosed parenthesis")
        elif token in (")", "&", "|", "*", "+", "^", "'"):
            raise FunctionError(f"function {function!r} has {token!r} out of place")
        else:
            node = ("pin", token)
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    tree = expression()
    if position != len(tokens):
        raise FunctionError(f"function {function!r} has trailing {tokens[position:]}")
    return tree


def names(function):
    """Pin names that a Liberty function string reads, in their first order."""
    found = []

    def visit(node):
        if node[0] == "pin":
            if node[1] not in found:
                found.append(node[1])
            return
        for child in node[1:]:
            visit(child)

    visit(parse(function))
    return found


def table(function, pins):
    """Value of the function at every combination of levels of pins, the first pin the most significant."""
    rows = []
    for number in range(2 ** len(pins)):
        levels = {pin: (number >> (len(pins) - 1 - place)) & 1 for place, pin in enumerate(pins)}
        rows.append((levels, evaluate(function, levels)))
    return rows


def evaluate(function, levels):
    """Value (0 or 1) of a Liberty function string at the given input levels."""

    def value(node):
        kind = node[0]
        if kind == "pin":
            if node[1] not in levels:
                raise FunctionError(f"function {function!r} names {node[1]}, which has no level")
            return 1 if levels[node[1]] else 0
        if kind == "not":
            return 1 - value(node[1])
        left, right = value(node[1]), value(node[2])
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right

    return value(parse(function))

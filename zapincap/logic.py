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


def evaluate(function, levels):
    """Value (0 or 1) of a Liberty function string at the given input levels."""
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
        value = term()
        while peek() in ("|", "+"):
            take()
            value = value | term()
        return value

    def term():
        value = factor()
        while peek() in ("&", "*", "^") or (peek() not in (None, ")", "|", "+")):
            operator = peek()
            if operator in ("&", "*"):
                take()
                value = value & factor()
            elif operator == "^":
                take()
                value = value ^ factor()
            else:
                value = value & factor()
        return value

    def factor():
        token = take()
        if token is None:
            raise FunctionError(f"function {function!r} ends early")
        if token == "!":
            value = 1 - factor()
        elif token == "(":
            value = expression()
            if take() != ")":
                raise FunctionError(f"function {function!r} has an unclosed parenthesis")
        elif token in (")", "&", "|", "*", "+", "^", "'"):
            raise FunctionError(f"function {function!r} has {token!r} out of place")
        else:
            if token not in levels:
                raise FunctionError(f"function {function!r} names {token}, which has no level")
            value = 1 if levels[token] else 0
        while peek() == "'":
            take()
            value = 1 - value
        return value

    result = expression()
    if position != len(tokens):
        raise FunctionError(f"function {function!r} has trailing {tokens[position:]}")
    return result

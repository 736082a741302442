import re

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])|(?P<op>[!'&*|+^()]))")


class LogicError(Exception):
    pass


def _tokens(text):
    tokens, at = [], 0
    text = text.strip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            raise LogicError(f"function {text!r}: cannot read {text[at:]!r}")
        at = match.end()
        if match["name"]:
            tokens.append(("name", match["name"]))
        elif match["constant"]:
            tokens.append(("constant", int(match["constant"])))
        elif match["op"]:
            tokens.append(("op", match["op"]))
        # Liberty takes a space between two operands as an AND.
        if text[match.start()].isspace() and len(tokens) >= 2 and _operand_end(tokens[-2]) and _operand_start(tokens[-1]):
            tokens.insert(len(tokens) - 1, ("op", "&"))
    return tokens


def _operand_end(token):
    return token[0] in ("name", "constant") or token == ("op", ")") or token == ("op", "'")


def _operand_start(token):
    return token[0] in ("name", "constant") or token in (("op", "("), ("op", "!"))


class _Parser:
    """Liberty function strings: ! and ' for NOT, & * and a space for AND, ^ for XOR, | + for OR, in rising order
    of precedence from OR to NOT."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise LogicError(f"function {self.text!r}: ends early")
        self.at += 1
        return token

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise LogicError(f"function {self.text!r}: unexpected {self.peek()[1]!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.negated()
        while self.peek() in (("op", "&"), ("op", "*")):
            self.take()
            tree = ("and", tree, self.negated())
        return tree

    def negated(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.negated())
        tree = self.atom()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", value)
        if value == "(":
            tree = self.either()
            if self.take() != ("op", ")"):
                raise LogicError(f"function {self.text!r}: unbalanced parentheses")
            return tree
        raise LogicError(f"function {self.text!r}: unexpected {value!r}")


def parse(text):
    if not isinstance(text, str) or not text.strip():
        raise LogicError(f"function {text!r} is empty")
    return _Parser(text).parse()


def names(tree):
    kind = tree[0]
    if kind == "name":
        return {tree[1]}
    if kind == "constant":
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def evaluate(tree, levels):
    """0 or 1 for levels {name: 0 or 1}; a name without a level is an error."""
    kind = tree[0]
    if kind == "name":
        if tree[1] not in levels:
            raise LogicError(f"no level for {tree[1]}")
        return int(levels[tree[1]])
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def verilog(tree, rename=None):
    """The expression in Verilog, names renamed by the mapping."""
    rename = rename or {}
    kind = tree[0]
    if kind == "name":
        return rename.get(tree[1], tree[1])
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{verilog(tree[1], rename)}"
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog(tree[1], rename)} {operator} {verilog(tree[2], rename)})"

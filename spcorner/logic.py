import itertools
import re

TOKEN_RE = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|(\S))")


class ExpressionError(ValueError):
    pass


def _tokens(text: str) -> list[str]:
    tokens, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN_RE.match(text, position)
        if not match or match.end() == position:
            break
        name, symbol = match.groups()
        if symbol and symbol not in "!'&*|+^()01":
            raise ExpressionError(f"unexpected '{symbol}' in '{text}'")
        tokens.append(name or symbol)
        position = match.end()
    return tokens


class Expression:
    """A Liberty boolean function: ! and postfix ' for not, & * or a space for and, | + for or, ^ for xor."""

    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        if not self.tokens:
            raise ExpressionError(f"empty expression '{text}'")
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise ExpressionError(f"cannot parse '{text}' at '{self.tokens[self.position]}'")

    # PARSER
    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            token = self._peek()
            if token in ("&", "*"):
                self._take()
            elif token is None or token in ("|", "+", ")"):
                return node
            node = ("and", node, self._xor())

    def _xor(self):
        node = self._not()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        token = self._take()
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise ExpressionError(f"unbalanced parentheses in '{self.text}'")
            return node
        if token in ("0", "1"):
            return ("const", token == "1")
        if token is None or not re.match(r"[A-Za-z_]", token):
            raise ExpressionError(f"unexpected '{token}' in '{self.text}'")
        return ("var", token)

    # EVALUATION
    def names(self) -> set[str]:
        found = set()

        def walk(node):
            if node[0] == "var":
                found.add(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)

        walk(self.tree)
        return found

    def __call__(self, values: dict) -> bool:
        def walk(node):
            kind = node[0]
            if kind == "var":
                if node[1] not in values:
                    raise ExpressionError(f"'{self.text}' needs a value for {node[1]}")
                return bool(values[node[1]])
            if kind == "const":
                return node[1]
            if kind == "not":
                return not walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"and": left and right, "or": left or right, "xor": left != right}[kind]

        return walk(self.tree)


def when_text(values: dict, order: list[str]) -> str:
    return "&".join(name if values[name] else f"!{name}" for name in order)


def assignments(names: list[str]):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))

import itertools
import re


class ExpressionError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")

# Liberty operators: ! and postfix ' negate, ^ is XOR, & * and juxtaposition are AND, | + are OR.
# XOR binds tighter than AND, so A^B&C reads (A^B)&C.
BINARY = {"|": 1, "+": 1, "&": 2, "*": 2, "^": 3}
AND_LEVEL = 2


def tokens(text):
    out = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        name, constant, symbol = match.groups()
        if name:
            out.append(("name", name))
        elif constant:
            out.append(("const", int(constant)))
        elif symbol in "!'()" or symbol in BINARY:
            out.append(("op", symbol))
        elif not symbol.isspace():
            raise ExpressionError(f"unexpected '{symbol}' in function \"{text}\"")
        position = match.end()
    return out


class Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, why):
        raise ExpressionError(f"{why} in function \"{self.text}\"")

    def parse(self):
        if not self.tokens:
            self.fail("empty expression")
        tree = self.binary(1)
        if self.position != len(self.tokens):
            self.fail(f"unexpected '{self.peek()[1]}'")
        return tree

    def binary(self, level):
        if level > 3:
            return self.unary()
        left = self.binary(level + 1)
        while True:
            kind, value = self.peek()
            if kind == "op" and BINARY.get(value) == level:
                self.take()
                left = (BINARY_NAMES[value], left, self.binary(level + 1))
            elif level == AND_LEVEL and self.starts_term():
                # Juxtaposed terms (A B) are an AND in Liberty
                left = ("and", left, self.binary(level + 1))
            else:
                return left

    def starts_term(self):
        return self.peek()[0] in ("name", "const") or self.peek() in (("op", "("), ("op", "!"))

    def unary(self):
        kind, value = self.take()
        if (kind, value) == ("op", "!"):
            node = ("not", self.unary())
        elif (kind, value) == ("op", "("):
            node = self.binary(1)
            if self.take() != ("op", ")"):
                self.fail("missing ')'")
        elif kind == "name":
            node = ("pin", value)
        elif kind == "const":
            node = ("const", value)
        else:
            self.fail("missing operand" if kind is None else f"unexpected '{value}'")
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node


BINARY_NAMES = {"|": "or", "+": "or", "^": "xor", "&": "and", "*": "and"}


class Function:
    def __init__(self, text):
        self.text = text
        self.tree = Parser(text).parse()
        self.pins = sorted(set(collect(self.tree)))

    def __call__(self, values):
        return evaluate(self.tree, values)


def collect(node):
    if node[0] == "pin":
        yield node[1]
    elif node[0] != "const":
        for child in node[1:]:
            yield from collect(child)


def evaluate(node, values):
    kind = node[0]
    if kind == "pin":
        if node[1] not in values:
            raise ExpressionError(f"no value for pin {node[1]}")
        return int(bool(values[node[1]]))
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - evaluate(node[1], values)
    left, right = evaluate(node[1], values), evaluate(node[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def states(pins):
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def sensitising_states(function, pin, inputs):
    """Side states of the other inputs under which the output follows pin, with the sense of each."""
    others = [name for name in inputs if name != pin]
    found = []
    for side in states(others):
        low = function({**side, pin: 0})
        high = function({**side, pin: 1})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def timing_sense(found):
    senses = {sense for _, sense in found}
    return senses.pop() if len(senses) == 1 else "non_unate"


def when(side):
    """Liberty 'when' text of a side state, for example A&!B."""
    return "&".join(name if value else "!" + name for name, value in side.items())

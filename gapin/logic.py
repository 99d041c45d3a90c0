# ---------------------------------------------------------------------------
# logic.py: Liberty function expressions and side states
# ---------------------------------------------------------------------------
import itertools
import re


class FunctionError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!&|^()'*+])|(?P<const>[01]))")


def _tokens(text):
    position = 0
    tokens = []
    text = text.strip().strip('"')
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FunctionError(f"cannot read function {text!r} at {position}")
        position = match.end()
        tokens.append(match.group("name") or match.group("op") or match.group("const"))
        if position < len(text) and not text[position:].strip():
            break
    return tokens


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------
# Liberty precedence, loosest first: | and +, & and * and juxtaposition, ^, then ! and '.

class Expression:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise FunctionError(f"trailing tokens in {text!r}")

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise FunctionError(f"function {self.text!r} ends early")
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
                node = ("and", node, self._xor())
            elif token is not None and (token in ("(", "!", "0", "1") or token[0].isalpha() or token[0] == "_"):
                node = ("and", node, self._xor())
            else:
                return node

    def _xor(self):
        node = self._unary()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        token = self._take()
        if token == "!":
            node = ("not", self._unary())
        elif token == "(":
            node = self._or()
            if self._take() != ")":
                raise FunctionError(f"unbalanced parenthesis in {self.text!r}")
        elif token in ("0", "1"):
            node = ("const", token == "1")
        elif token[0].isalpha() or token[0] == "_":
            node = ("pin", token)
        else:
            raise FunctionError(f"unexpected {token!r} in {self.text!r}")
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def names(self):
        found = []

        def walk(node):
            if node[0] == "pin":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)
        walk(self.tree)
        return found

    def __call__(self, values):
        def walk(node):
            kind = node[0]
            if kind == "pin":
                if node[1] not in values:
                    raise FunctionError(f"no value for {node[1]} in {self.text!r}")
                return bool(values[node[1]])
            if kind == "const":
                return node[1]
            if kind == "not":
                return not walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"and": left and right, "or": left or right, "xor": left != right}[kind]
        return walk(self.tree)


# ---------------------------------------------------------------------------
# Side states
# ---------------------------------------------------------------------------

def side_states(function, inputs, pin):
    """Every level of the other inputs, split into switching and holding."""
    expression = function if isinstance(function, Expression) else Expression(function)
    others = [name for name in inputs if name != pin]
    switching, holding = [], []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low = expression({**state, pin: 0})
        high = expression({**state, pin: 1})
        (switching if low != high else holding).append(state)
    return switching, holding


def sense(function, pin, state):
    """positive_unate or negative_unate for one side state."""
    expression = function if isinstance(function, Expression) else Expression(function)
    low = expression({**state, pin: 0})
    high = expression({**state, pin: 1})
    if low == high:
        raise FunctionError(f"{pin} does not switch the output in state {state}")
    return "positive_unate" if high else "negative_unate"


def when(state):
    """Liberty when string for a side state, pins in their given order."""
    return "&".join(name if level else "!" + name for name, level in state.items())


# ---------------------------------------------------------------------------
# Three-state outputs
# ---------------------------------------------------------------------------

def resolved(function, three_state, pull):
    """The level of a three-state output whose released node a pull holds at one rail."""
    function = function.strip().strip('"')
    off = three_state.strip().strip('"')
    if pull == "down":
        return f"({function})&!({off})"
    if pull == "up":
        return f"({function})|({off})"
    raise FunctionError(f"pull {pull!r} is neither down nor up")

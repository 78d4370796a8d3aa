"""Liberty Boolean expressions: parsing, truth tables and sum-of-products."""

import itertools
import re


class ExpressionError(Exception):
    pass


_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]\.]*)|(?P<const>[01])|(?P<op>[!'*&+|^()]))")


def _tokens(text):
    position = 0
    tokens = []
    text = text.strip()
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = _TOKEN.match(text, position)
        if not match:
            raise ExpressionError(f"cannot read {text!r} at {text[position:]!r}")
        position = match.end()
        if match.group("name"):
            tokens.append(("name", match.group("name")))
        elif match.group("const"):
            tokens.append(("const", match.group("const") == "1"))
        else:
            tokens.append(("op", match.group("op")))
    if not tokens:
        raise ExpressionError("empty expression")
    return tokens


def parse(text):
    """Parse to a nested tuple: ('name', n), ('const', b), ('not', e), ('and'|'or'|'xor', a, b)."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = peek()
        if token is None:
            raise ExpressionError(f"expression {text!r} ends early")
        if token == ("op", "!"):
            take()
            return ("not", postfix(primary()))
        if token == ("op", "("):
            take()
            inner = expression()
            if peek() != ("op", ")"):
                raise ExpressionError(f"unbalanced parenthesis in {text!r}")
            take()
            return postfix(inner)
        if token[0] == "name":
            take()
            return postfix(("name", token[1]))
        if token[0] == "const":
            take()
            return postfix(("const", token[1]))
        raise ExpressionError(f"unexpected {token[1]!r} in {text!r}")

    def postfix(node):
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def term():
        node = primary()
        while True:
            token = peek()
            if token in (("op", "*"), ("op", "&")):
                take()
                node = ("and", node, primary())
            elif token is not None and (token[0] in ("name", "const") or token in (("op", "!"), ("op", "("))):
                node = ("and", node, primary())
            else:
                return node

    def xor_term():
        node = term()
        while peek() == ("op", "^"):
            take()
            node = ("xor", node, term())
        return node

    def expression():
        node = xor_term()
        while peek() in (("op", "+"), ("op", "|")):
            take()
            node = ("or", node, xor_term())
        return node

    tree = expression()
    if position != len(tokens):
        raise ExpressionError(f"trailing text in {text!r}")
    return tree


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(child) for child in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in values:
            raise ExpressionError(f"no value for {tree[1]}")
        return bool(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    first, second = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return first and second
    if kind == "or":
        return first or second
    return first != second


def truth_set(text, variables):
    """The set of assignments (tuples of 0/1 over variables) where the expression holds."""
    tree = parse(text) if isinstance(text, str) else text
    unknown = names(tree) - set(variables)
    if unknown:
        raise ExpressionError(f"{text!r} names {', '.join(sorted(unknown))} outside {variables}")
    result = set()
    for bits in itertools.product((0, 1), repeat=len(variables)):
        if evaluate(tree, dict(zip(variables, bits))):
            result.add(bits)
    return result


def minterm_text(assignment, variables=None):
    """A product term such as (!CLK * D) for a dict of pin values."""
    keys = variables or sorted(assignment)
    literals = [name if assignment[name] else f"!{name}" for name in keys]
    if not literals:
        return "1"
    if len(literals) == 1:
        return literals[0]
    return "(" + " * ".join(literals) + ")"


def support(table, names):
    """The names a truth table needs, each dropped in turn while the table stays a function of
    the rest, and the table over those kept."""
    kept = list(names)
    for name in names:
        trial = [n for n in kept if n != name]
        projected = {}
        if all(projected.setdefault(tuple(key[names.index(n)] for n in trial), value) == value
               for key, value in table.items()):
            kept = trial
    return kept, {tuple(key[names.index(n)] for n in kept): value for key, value in table.items()}


def sum_of_products(ones, variables, dont_care=()):
    """Minimal-ish SOP by Quine-McCluskey with a greedy cover, in Liberty syntax."""
    ones = set(ones)
    if not ones:
        return "0"
    count = len(variables)
    if len(ones | set(dont_care)) == 2 ** count and ones:
        return "1"

    terms = {tuple(bits) for bits in ones | set(dont_care)}
    primes = set()
    while terms:
        merged = set()
        used = set()
        terms_list = sorted(terms)
        for first, second in itertools.combinations(terms_list, 2):
            differ = [i for i in range(count) if first[i] != second[i]]
            if len(differ) == 1 and 2 not in (first[differ[0]], second[differ[0]]):
                combined = list(first)
                combined[differ[0]] = 2
                merged.add(tuple(combined))
                used.update((first, second))
        primes.update(terms - used)
        terms = merged

    def covers(prime, bits):
        return all(p == 2 or p == b for p, b in zip(prime, bits))

    remaining = set(ones)
    chosen = []
    prime_list = sorted(primes, key=lambda p: (-p.count(2), p))
    while remaining:
        best = max(prime_list, key=lambda p: (sum(covers(p, bits) for bits in remaining), p.count(2)))
        chosen.append(best)
        remaining = {bits for bits in remaining if not covers(best, bits)}

    products = []
    for prime in chosen:
        literals = [name if bit == 1 else f"!{name}"
                    for name, bit in zip(variables, prime) if bit != 2]
        products.append(literals)
    products.sort(key=lambda literals: [(l.lstrip("!"), l.startswith("!")) for l in literals])
    if len(products) == 1:
        literals = products[0]
        return literals[0] if len(literals) == 1 else "(" + " * ".join(literals) + ")"
    return " + ".join(
        "(" + " * ".join(literals) + ")" for literals in products)


def equivalent(first, second, variables):
    return truth_set(first, variables) == truth_set(second, variables)

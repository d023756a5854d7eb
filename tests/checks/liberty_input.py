import math
import re


class CheckError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: {text!r} is not a finite number")
    return value


TOKEN = re.compile(r'\s+|/\*.*?\*/|"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.simple = {}
        self.complex = {}
        self.groups = []

    def children(self, kind, **simple):
        return [group for group in self.groups
                if group.kind == kind and all(group.simple.get(key) == value for key, value in simple.items())]

    def child(self, kind, where, arguments=None, **simple):
        found = [group for group in self.children(kind, **simple)
                 if arguments is None or group.arguments == arguments]
        if len(found) != 1:
            raise CheckError(f"{where}: expected one {kind} group, found {len(found)}")
        return found[0]


def liberty_tokens(text):
    text = re.sub(r"\\\r?\n", " ", text)
    tokens, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CheckError(f"Liberty: cannot read {text[position:position + 20]!r}")
        word = match.group()
        position = match.end()
        if word.isspace() or word.startswith("/*"):
            continue
        if word.startswith('"'):
            tokens.append(("string", word[1:-1]))
        else:
            tokens.append(("mark" if word in "(){}:;," else "word", word))
    return tokens


def parse_liberty(text):
    """The top group of a Liberty text (the library)."""
    tokens = liberty_tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise CheckError("Liberty: text ends inside a group")
        kind, word = tokens[position]
        if expected is not None and (kind != "mark" or word != expected):
            raise CheckError(f"Liberty: expected {expected!r}, found {word!r}")
        position += 1
        return kind, word

    def arguments():
        take("(")
        found = []
        while True:
            kind, word = take()
            if kind == "mark" and word == ")":
                return found
            if kind == "mark" and word == ",":
                continue
            if kind == "mark":
                raise CheckError(f"Liberty: unexpected {word!r} in arguments")
            found.append(word)

    def body(group):
        while True:
            kind, name = take()
            if kind == "mark" and name == "}":
                return
            if kind != "word":
                raise CheckError(f"Liberty: unexpected {name!r} in {group.kind}")
            if tokens[position:position + 1] == [("mark", ":")]:
                take(":")
                _, value = take()
                take(";")
                group.simple[name] = value
                continue
            found = arguments()
            kind, word = take()
            if word == "{" and kind == "mark":
                child = Group(name, found)
                body(child)
                group.groups.append(child)
            elif word == ";" and kind == "mark":
                group.complex.setdefault(name, []).append(found)
            else:
                raise CheckError(f"Liberty: unexpected {word!r} after {name}")

    kind, name = take()
    top = Group(name, arguments())
    take("{")
    body(top)
    if position != len(tokens):
        raise CheckError("Liberty: text after the library group")
    return top


def numbers(text, where):
    return [number(part.strip(), where) for part in text.split(",")]


def table(group, name, where, least=2):
    """The indices of one table group, and its values nested one list deep for each index. A
    table must have at least `least` indices; a one-index table's values are one row."""
    found = group.child(name, where)
    where = f"{where} {name}"
    indices = []
    for position, attribute in enumerate(("index_1", "index_2", "index_3"), 1):
        entries = found.complex.get(attribute, [])
        if not entries and position > least:
            break
        if len(entries) != 1 or len(entries[0]) != 1:
            raise CheckError(f"{where}: expected one {attribute} of one string, found {entries}")
        indices.append(numbers(entries[0][0], f"{where} {attribute}"))
    entries = found.complex.get("values", [])
    if len(entries) != 1:
        raise CheckError(f"{where}: expected one values, found {len(entries)}")
    rows = [numbers(row, f"{where} values") for row in entries[0]]
    # Rows run over all indices but the last, which runs within each row.
    width = len(indices[-1])
    count = math.prod(len(index) for index in indices[:-1])
    if len(rows) != count or any(len(row) != width for row in rows):
        shape = " x ".join(str(len(index)) for index in indices)
        raise CheckError(f"{where}: values are not {shape}")
    if len(indices) == 3:
        rows = [rows[i * len(indices[1]):(i + 1) * len(indices[1])] for i in range(len(indices[0]))]
    return indices, rows


def position_of(index, value, where):
    found = [i for i, entry in enumerate(index) if math.isclose(entry, value, rel_tol=1e-9)]
    if len(found) != 1:
        raise CheckError(f"{where}: {value:g} is not on the index {index}")
    return found[0]

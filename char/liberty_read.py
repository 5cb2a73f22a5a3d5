import re
from pathlib import Path


class LibertyError(Exception):
    def __init__(self, source, line, message):
        self.source = source
        self.line = line
        self.message = message
        where = f"{source}:{line}" if line else str(source)
        super().__init__(f"{where}: {message}")


class Group:
    __slots__ = ("kind", "args", "attributes", "complex", "groups", "parent", "source", "line",
                 "attribute_lines", "complex_lines")

    def __init__(self, kind, args, parent, source, line):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.complex = {}
        self.groups = []
        self.parent = parent
        self.source = source
        self.line = line
        self.attribute_lines = {}                 # name -> line of the value
        self.complex_lines = {}                   # name -> one list of argument lines per statement

    def __repr__(self):
        return f"<Group {self.title()} at {self.source}:{self.line}>"

    def title(self):
        return f"{self.kind} ({', '.join(self.args)})"

    def error(self, message, line=None):
        return LibertyError(self.source, line or self.line, f"{self.title()}: {message}")

    def find_all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name=None):
        """The one child group of that kind (and name), else LibertyError."""
        matches = [group for group in self.groups
                   if group.kind == kind and (name is None or name in group.args)]
        wanted = kind if name is None else f"{kind} ({name})"
        if not matches:
            raise self.error(f"has no {wanted}")
        if len(matches) > 1:
            lines = ", ".join(str(group.line) for group in matches)
            raise self.error(f"has {len(matches)} groups {wanted}, at lines {lines}")
        return matches[0]


# TOKENS
TOKEN = re.compile(r"""
    (?P<newline>\n)
  | (?P<space>[ \t\r\f\v]+)
  | (?P<comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\.)*")
  | (?P<open_string>")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
  | (?P<other>.)
""", re.VERBOSE | re.DOTALL)
STRING_CONTINUATION = re.compile(r"\\[ \t\r]*\n")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
END = "end of file"


def tokens(text, source):
    """(type, value, line) for every token; type is the character itself for punctuation."""
    found = []
    line = 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "newline" or kind == "continuation":
            line += 1
        elif kind == "space":
            pass
        elif kind == "punctuation":
            found.append((match.group(), match.group(), line))
        elif kind == "word":
            found.append(("word", match.group(), line))
        elif kind == "string":
            raw = match.group()
            value = raw[1:-1]
            if "\\" in value:
                value = STRING_CONTINUATION.sub("", value).replace('\\"', '"')
            found.append(("string", value, line))
            line += raw.count("\n")
        elif kind == "comment":
            line += match.group().count("\n")
        elif kind == "open_comment":
            raise LibertyError(source, line, "comment is not closed")
        elif kind == "open_string":
            raise LibertyError(source, line, "quoted string is not closed on its line")
        else:
            raise LibertyError(source, line, f"unexpected character {match.group()!r}")
    found.extend([(END, END, line)] * 4)         # look-ahead past the end never leaves the list
    return found


# PARSER
PARENTS = {                                       # allowed parents, to place a lost brace
    "library": {None},
    "cell": {"library"},
    "lu_table_template": {"library"},
    "power_lut_template": {"library"},
    "pin": {"cell", "bus", "bundle", "test_cell"},
    "timing": {"pin", "bus", "bundle"},
}


def describe(token):
    kind, value, _ = token
    if kind == "string":
        return f'"{value}"'
    if kind == END:
        return END
    return f"'{value}'"


def parse(text, source="<text>"):
    """The library group of a Liberty text."""
    items = tokens(text, source)

    def fail(line, message):
        return LibertyError(source, line, message)

    root = None
    stack = []
    i = 0

    while True:
        kind, name, line = items[i]

        if kind == END:
            if stack:
                group = stack[-1]
                raise fail(line, f"{group.title()} opened at line {group.line} is not closed "
                                 f"at the end of the file")
            if root is None:
                raise fail(line, "no library group")
            return root

        if root is not None and not stack:
            raise fail(line, f"{describe(items[i])} after the closing brace of {root.title()}")

        if kind == "}":
            if not stack:
                raise fail(line, "'}' closes no group")
            stack.pop()
            i += 1
            continue

        if kind != "word" and kind != "string":
            raise fail(line, f"expected an attribute or group name, found {describe(items[i])}")
        parent = stack[-1] if stack else None
        following = items[i + 1][0]

        # simple attribute
        if following == ":":
            value_kind, value, value_line = items[i + 2]
            if value_kind != "word" and value_kind != "string":
                raise fail(value_line, f"attribute {name} has no value, found "
                                       f"{describe(items[i + 2])}")
            if items[i + 3][0] != ";":
                raise fail(value_line, f"missing ';' after attribute {name}")
            if parent is None:
                raise fail(line, f"attribute {name} outside the library group")
            if name in parent.attributes:
                raise fail(line, f"attribute {name} is given again, first at line "
                                 f"{parent.attribute_lines[name]}")
            parent.attributes[name] = value
            parent.attribute_lines[name] = value_line
            i += 4
            continue

        if following != "(":
            raise fail(line, f"expected ':' or '(' after {name}, found {describe(items[i + 1])}")

        # argument list
        args = []
        arg_lines = []
        i += 2
        if items[i][0] == ")":
            i += 1
        else:
            while True:
                arg_kind, arg, arg_line = items[i]
                if arg_kind != "word" and arg_kind != "string":
                    raise fail(arg_line, f"expected an argument of {name}, found "
                                         f"{describe(items[i])}")
                args.append(arg)
                arg_lines.append(arg_line)
                separator = items[i + 1]
                i += 2
                if separator[0] == ")":
                    break
                if separator[0] != ",":
                    raise fail(separator[2], f"expected ',' or ')' in the arguments of {name}, "
                                             f"found {describe(separator)}")

        # group
        if items[i][0] == "{":
            group = Group(name, args, parent, source, line)
            allowed = PARENTS.get(name)
            if parent is None and name != "library":
                raise fail(line, f"{group.title()} is outside a library group")
            if allowed is not None and parent is not None and parent.kind not in allowed:
                raise fail(line, f"{group.title()} cannot be inside {parent.title()} opened at "
                                 f"line {parent.line}, check the braces before it")
            if parent is None:
                root = group
            else:
                parent.groups.append(group)
            stack.append(group)
            i += 1
            continue

        # complex attribute
        if items[i][0] != ";":
            last_line = items[i - 1][2]
            raise fail(last_line, f"missing ';' after {name} (...)")
        if parent is None:
            raise fail(line, f"attribute {name} outside the library group")
        if name == "define" and len(args) != 3:
            raise fail(line, f"define needs 3 arguments, found {len(args)}")
        parent.complex.setdefault(name, []).append(args)
        parent.complex_lines.setdefault(name, []).append(arg_lines)
        i += 1


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise LibertyError(path, None, f"cannot read the Liberty file ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise LibertyError(path, None, f"not UTF-8 text at byte {error.start}") from None
    return parse(text, str(path))


# LOOK-UPS
def cell(library, name):
    return library.find("cell", name)


def template(table_group):
    if not table_group.args:
        raise table_group.error("names no template")
    name = table_group.args[0]
    root = table_group
    while root.parent is not None:
        root = root.parent
    matches = [group for group in root.groups
               if group.kind.endswith("_template") and group.args == [name]]
    if not matches:
        raise table_group.error(f"template {name} is not defined")
    if len(matches) > 1:
        lines = ", ".join(str(group.line) for group in matches)
        raise table_group.error(f"template {name} is defined {len(matches)} times, at lines "
                                f"{lines}")
    return matches[0]


def numbers(group, text, line):
    values = []
    for entry in text.split(","):
        entry = entry.strip()
        if not NUMBER.fullmatch(entry):
            raise group.error(f"garbled number {entry!r}", line)
        values.append(float(entry))
    return values


def index(group, name):
    statements = group.complex[name]
    lines = group.complex_lines[name]
    if len(statements) != 1 or len(statements[0]) != 1:
        raise group.error(f"{name} must be given once, as one quoted list", (lines[0] or [None])[0])
    return numbers(group, statements[0][0], lines[0][0])


def table(group):
    """(index_1, index_2, rows of values) as floats, indices falling back to the template."""
    if group.args == ["scalar"]:
        indices = []
    else:
        shape = template(group)
        if "variable_3" in shape.attributes or "index_3" in group.complex:
            raise group.error("tables of three variables are not read")
        indices = []
        for number in (1, 2):
            name = f"index_{number}"
            if f"variable_{number}" not in shape.attributes:
                if name in group.complex or name in shape.complex:
                    raise group.error(f"{name} given but template {shape.args[0]} has no "
                                      f"variable_{number}")
                break
            if name in group.complex:
                indices.append(index(group, name))
            elif name in shape.complex:
                indices.append(index(shape, name))
            else:
                raise group.error(f"{name} is given neither here nor in template {shape.args[0]}")

    if "values" not in group.complex:
        raise group.error("has no values")
    if len(group.complex["values"]) != 1:
        raise group.error("values given more than once")
    rows = [numbers(group, row, line)
            for row, line in zip(group.complex["values"][0], group.complex_lines["values"][0])]
    if not rows:
        raise group.error("values is empty")

    # shape check
    sizes = [len(entries) for entries in indices]
    if len(sizes) == 2:
        row_count, row_size = sizes
    elif len(sizes) == 1:
        row_count, row_size = 1, sizes[0]
    else:
        row_count, row_size = 1, 1
    if len(rows) != row_count:
        raise group.error(f"values has {len(rows)} rows, the index needs {row_count}",
                          group.complex_lines["values"][0][0])
    for row, line in zip(rows, group.complex_lines["values"][0]):
        if len(row) != row_size:
            raise group.error(f"a row of values has {len(row)} entries, the index needs {row_size}",
                              line)

    index_1 = indices[0] if indices else []
    index_2 = indices[1] if len(indices) > 1 else []
    return index_1, index_2, rows

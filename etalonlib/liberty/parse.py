import gc
import os
import re
import threading
from pathlib import Path

import lark

from .tree import Attribute, Define, Group, LibertyError, unescape

_GRAMMAR = Path(__file__).with_name("liberty.lark")


# TREE BUILDER

class _Builder(lark.Transformer):
    """Builds the tree while the LALR parser reduces, so no lark tree is made."""

    def __init__(self):
        super().__init__()
        self.text = ""
        self.file = None

    def compile(self, patterns):
        """Patterns that split the combined tokens, taken from the grammar's own terminals."""
        self.items = re.compile("{STRING}|{WORD}".format(**patterns))
        self.items_and_comments = re.compile(
            "(?P<comment>{BLOCK_COMMENT}|{LINE_COMMENT})|{STRING}|{WORD}".format(**patterns))
        self.trivia = re.compile("(?:{SPACE}|{BLOCK_COMMENT}|{LINE_COMMENT})*".format(**patterns))
        self.scanner = re.compile("(?P<space>{SPACE})|(?P<comment>{BLOCK_COMMENT}|{LINE_COMMENT})"
                                  "|(?P<open_comment>/\\*)|(?P<token>{STRING}|{WORD}|[(){{}}:;,*/+-])"
                                  .format(**patterns))

    def _place(self, node, first, end):
        node.file = self.file
        node.line = first.line
        node.column = first.column
        node.start = first.start_pos
        node.end = end
        return node

    def _split(self, token, opening, terminator):
        """Items of a combined token and the offsets of its opening character ('(' or ':'), of the
        character after its last item (')' or ';') and of its terminator ('{' or ';').

        Without a '/' in the token there is no comment, so the items are found directly and the
        closing characters are the last of their kind in the token.
        """
        value = token.value
        offset = token.start_pos
        if "/" not in value:
            end = value.rindex(terminator)
            close = value.rindex(")") if opening == "(" else end
            return self.items.findall(value), offset + value.index(opening), offset + close, offset + end

        items = []
        start = self.trivia.match(value).end()
        position = start + 1
        for match in self.items_and_comments.finditer(value, position):
            if match.lastgroup != "comment":
                items.append(match.group())
                position = match.end()
        close = end = self.trivia.match(value, position).end()
        if opening == "(":
            end = self.trivia.match(value, close + 1).end()
        return items, offset + start, offset + close, offset + end

    def _fill_arguments(self, node, part, terminator):
        """Set the arguments of node from a combined token or a token list; return the terminator offset."""
        if isinstance(part, lark.Token):
            items, opening, close, end = self._split(part, "(", terminator)
            node.multiline = "\n" in self.text[opening:close]
            node.separator = "," if len(items) > 1 and self.text[opening + 1:close] == ",".join(items) else ", "
        else:
            items = [token.value for token in part]
            end = None
            node.multiline = bool(items) and "\n" in self.text[part[0].start_pos:part[-1].start_pos]
            node.separator = ", "
            if len(part) > 1 and all(self.text[before.end_pos:after.start_pos] == ","
                                     for before, after in zip(part, part[1:])):
                node.separator = ","
        node.args_quoted = quoted = [raw[0] == '"' for raw in items]
        node.args = [unescape(raw[1:-1]) if is_quoted else raw for raw, is_quoted in zip(items, quoted)]
        node.args_raw = items
        return end

    def start(self, children):
        return children[0]

    def args(self, tokens):
        return tokens

    def value(self, tokens):
        return tokens

    def group(self, children):
        type_token, part, *items, close = children
        group = Group(type_token.value, children=items)
        self._fill_arguments(group, part, "{")
        return self._place(group, type_token, close.start_pos + 1)

    def simple(self, children):
        name, part, *semicolon = children
        if semicolon:
            first, last = part[0], part[-1]
            raw = first.value if len(part) == 1 else self.text[first.start_pos:last.end_pos]
            quoted = len(part) == 1 and first.type == "STRING"
            end = semicolon[0].start_pos + 1
        else:
            [raw], _, _, end = self._split(part, ":", ";")
            quoted = raw[0] == '"'
            end += 1
        attribute = Attribute(name.value, unescape(raw[1:-1]) if quoted else raw, quoted)
        attribute.raw = raw
        return self._place(attribute, name, end)

    def complex(self, children):
        name, part, *semicolon = children
        node = Attribute(name.value, args=())
        end = self._fill_arguments(node, part, ";")
        if end is not None:
            end += 1
        elif semicolon:
            end = semicolon[0].start_pos + 1
        else:
            after = part[-1].end_pos if part else self.trivia.match(self.text, name.end_pos).end() + 1
            end = self.trivia.match(self.text, after).end() + 1
        node.semicolon = isinstance(part, lark.Token) or bool(semicolon)

        if name.value == "define":
            if len(node.args) != 3:
                raise LibertyError(f"define takes 3 arguments (name, group, type), got {len(node.args)}",
                                   self.file, name.line, name.column)
            define = Define(node.args, node.args_quoted)
            for slot in ("args_raw", "separator", "multiline", "semicolon"):
                setattr(define, slot, getattr(node, slot))
            node = define
        return self._place(node, name, end)


_parser = None
_builder = None
_lock = threading.Lock()  # the builder holds the text being parsed


def _get_parser():
    global _parser, _builder
    if _parser is None:
        builder = _Builder()
        parser = lark.Lark(_GRAMMAR.read_text(), parser="lalr", lexer="contextual", transformer=builder)
        builder.compile({terminal.name: terminal.pattern.to_regexp() for terminal in parser.terminals})
        _parser, _builder = parser, builder
    return _parser, _builder


# ENTRY POINTS

def parse_file(path):
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise LibertyError(f"cannot read Liberty file: {error.strerror}", path) from error
    return parse_text(_decode(data, path), path)


def parse_text(text, filename="<text>"):
    if isinstance(text, bytes):
        text = _decode(text, filename)
    nul = text.find("\0")
    if nul >= 0:
        line, column = _location(text, nul)
        raise LibertyError("NUL byte, the file is binary and not Liberty text", filename, line, column)

    # The collector would walk the growing tree many times over for no gain, so it is held off
    with _lock:
        parser, builder = _get_parser()
        builder.text = text
        builder.file = filename
        collecting = gc.isenabled()
        gc.disable()
        try:
            root = parser.parse(text)
        except lark.exceptions.UnexpectedInput as error:
            raise _diagnose(text, filename, error, builder.scanner) from None
        finally:
            builder.text = ""
            if collecting:
                gc.enable()
    root.source = text
    return root


def _decode(data, filename):
    nul = data.find(b"\0")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        bad = error.start
        if 0 <= nul < bad:
            bad = nul
        prefix = data[:bad].decode("utf-8")
        line, column = _location(prefix, len(prefix))
        if bad == nul:
            raise LibertyError("NUL byte, the file is binary and not Liberty text",
                               filename, line, column) from None
        raise LibertyError(f"byte 0x{data[bad]:02x} is not UTF-8 text", filename, line, column) from None
    return text


def _location(text, offset):
    line = text.count("\n", 0, offset) + 1
    column = offset - (text.rfind("\n", 0, offset) + 1) + 1
    return line, column


# ERROR DIAGNOSIS

_NAMES = {
    "WORD": "a name or number", "STRING": "a quoted string", "SEMI": "';'", "RBRACE": "'}'",
    "_LPAR": "'('", "_RPAR": "')'", "_LBRACE": "'{'", "_COLON": "':'", "_COMMA": "','",
    "GROUP_ARGUMENTS": "'('", "COMPLEX_ARGUMENTS": "'('", "ASSIGNMENT": "':'",
    "OP": "an operator", "$END": "end of file",
}


def _scan(text, scanner):
    """Tokens (text, offset) of the input up to its first lexical fault, the fault's offset and message."""
    tokens = []
    position = 0
    size = len(text)
    while position < size:
        match = scanner.match(text, position)
        if match is None or match.lastgroup == "open_comment":
            return tokens, position, _lexical_fault(text, position)
        if match.lastgroup == "token":
            tokens.append((match.group(), position))
        position = match.end()
    return tokens, None, None


def _lexical_fault(text, position):
    if text.startswith("/*", position):
        return "unterminated comment, no closing */"
    if text[position] == '"':
        return "unterminated string, no closing quote on this line"
    if text[position] == "\\":
        return "backslash outside a string must be the last character of its line (line continuation)"
    return f"unexpected character {text[position]!r}"


def _diagnose(text, filename, error, scanner):
    def fail(message, offset):
        line, column = _location(text, offset)
        return LibertyError(message, filename, line, column)

    if isinstance(error, lark.exceptions.UnexpectedToken):
        at_end = error.token.type == "$END"
        error_at = len(text) if at_end else error.token.start_pos
        found = repr(error.token.value.strip()[:40])
    else:
        error_at = getattr(error, "pos_in_stream", None)
        at_end = error_at is None or error_at >= len(text)
        error_at = len(text) if at_end else error_at
        found = "end of file" if at_end else repr(text[error_at])

    tokens, fault_at, fault = _scan(text, scanner)
    if fault is not None and fault_at <= error_at:
        return fail(fault, fault_at)
    if not tokens:
        return fail("empty file, no library group", 0)

    # nesting up to the error
    opened = []
    parentheses = 0
    previous = None
    group_type = None
    for token, offset in tokens:
        if offset >= error_at:
            break
        if token == "{":
            opened.append((group_type, offset))
        elif token == "}":
            if not opened:
                return fail("unbalanced '}', no group is open here", offset)
            type_name, open_at = opened.pop()
            if not opened:
                if text.startswith("}", error_at):
                    return fail("unbalanced '}', no group is open here", error_at)
                line, _ = _location(text, open_at)
                return fail(f"unbalanced '}}': it closes {type_name} (opened at line {line}) "
                            f"but more text follows", offset)
        elif token == "(":
            parentheses += 1
            group_type = previous[0] if previous else None
        elif token == ")":
            parentheses -= 1
        previous = (token, offset)

    if at_end:
        if opened:
            type_name, open_at = opened[-1]
            line, _ = _location(text, open_at)
            return fail(f"unexpected end of file, missing '}}' for {type_name} opened at line {line}",
                        len(text))
        return fail("unexpected end of file", len(text))

    expected = set(getattr(error, "expected", None) or getattr(error, "allowed", None) or ())
    if parentheses > 0:
        return fail(f"unexpected {found} in the argument list of {group_type}, expected ',' or ')'", error_at)
    if "SEMI" in expected and previous is not None:
        token, offset = previous
        end = offset + len(token)
        if text.count("\n", end, error_at):
            return fail(f"missing semicolon after {token!r}", end)
        return fail(f"unexpected {found}, expected ';'", error_at)
    wanted = " or ".join(sorted({_NAMES.get(name, name) for name in expected}))
    return fail(f"unexpected {found}" + (f", expected {wanted}" if wanted else ""), error_at)

from __future__ import annotations

import gzip
import math
import re
from pathlib import Path

from liberty.parser import parse_liberty

from ..errors import CheckError

# liberty-parser reads past a garbled number, so every statement is checked here first. An attribute
# ends with its semicolon or at the end of its line (a backslash continues the line), as OpenSTA reads
# it, because the kit's own files leave out a few semicolons at line ends.
GAP = r"(?:[ \t\r]|\\\r?\n)*"
STRING = r'"(?:[^"\\\n]|\\(?:\r?\n|.))*"'
WORD = r'[^\s"\\(){},;]+'
NAME = r"[A-Za-z_][\w.]*"
END = r"(?:;|(?=[ \t\r]*(?:\n|\Z)))"
ARGS = rf"\({GAP}(?:(?:{STRING}|{WORD}){GAP}(?:,{GAP}(?:{STRING}|{WORD}){GAP})*)?\)"
STATEMENT = re.compile(
    rf"(?P<head>{NAME}){GAP}{ARGS}{GAP}\{{"
    rf"|(?P<complex>{NAME}){GAP}(?P<args>{ARGS}){GAP}{END}"
    rf"|(?P<simple>{NAME}){GAP}:{GAP}(?P<value>{STRING}|{WORD}){GAP}{END}"
    rf"|(?P<close>\}})")
BETWEEN = re.compile(r"(?:\s|\\\r?\n)*")
COMMENT = re.compile(rf"{STRING}|/\*[\s\S]*?\*/|/\*")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

TABLES = {"index_1", "index_2", "index_3", "values"}
NUMBERS = {
    "area", "capacitance", "rise_capacitance", "fall_capacitance", "cell_leakage_power", "value",
    "max_capacitance", "min_capacitance", "max_transition", "min_transition", "max_fanout",
    "fanout_load", "nom_process", "nom_temperature", "nom_voltage", "process", "temperature",
    "voltage", "vil", "vih", "vimin", "vimax", "vol", "voh", "vomin", "vomax",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
    "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"}
NOT_NUMBERS = {"default_operating_conditions", "default_wire_load", "default_wire_load_mode",
               "default_wire_load_selection"}


def read(path: Path):
    """The library group of a Liberty file, gzipped or plain, once every line of it reads."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"Liberty {path} is missing")
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt") as f:
                text = f.read()
        else:
            text = path.read_text()
    except (OSError, EOFError, UnicodeDecodeError) as e:
        raise CheckError(f"Liberty {path} cannot be read: {e}") from None
    return parse(text, f"Liberty {path}")


def parse(text: str, source: str):
    check(text, source)
    try:
        return parse_liberty(text)
    except Exception as e:                       # liberty-parser raises lark errors of several kinds
        raise CheckError(f"{source} does not parse: {e}") from None


def check(text: str, source: str) -> None:
    """Fail on the first line that is not Liberty or that holds a number which does not read."""
    lines = text.split("\n")

    def fail(at: int, why: str):
        number = text.count("\n", 0, at) + 1
        shown = lines[number - 1].strip() if number <= len(lines) else ""
        raise CheckError(f"{source} does not parse at line {number}, {why}: {shown!r}")

    # blank the comments, keeping their newlines
    def blank(match):
        if match.group().startswith('"'):
            return match.group()
        if match.group() == "/*":
            fail(match.start(), "a comment that is never closed")
        return re.sub(r"[^\n]", " ", match.group())
    text = COMMENT.sub(blank, text)

    # one statement at a time, the library group holding every other
    opened: list[int] = []
    seen_library = False
    at = BETWEEN.match(text).end()
    while at < len(text):
        match = STATEMENT.match(text, at)
        if match is None:
            fail(at, "not a Liberty statement")
        if not opened and match.group("close"):
            fail(at, "a brace that closes no group")
        if not opened and (match.group("head") != "library" or seen_library):
            fail(at, "outside the library group")
        if match.group("head"):
            opened.append(at)
            seen_library = True
        elif match.group("close"):
            opened.pop()
        elif (name := match.group("complex")) in TABLES:
            entries = list(re.finditer(rf"{STRING}|{WORD}", match.group("args")))
            if not entries:
                fail(at, f"{name} holds no number")
            for entry in entries:
                words = re.sub(r"\\\r?\n", " ", entry.group().strip('"')).split(",")
                for word in words:
                    _number(word, name, match.start("args") + entry.start(), fail)
        elif (name := match.group("simple")) and (
                name in NUMBERS or name.startswith("default_") and name not in NOT_NUMBERS):
            _number(match.group("value").strip('"'), name, match.start("value"), fail)
        at = BETWEEN.match(text, match.end()).end()

    if opened:
        fail(opened[-1], "a group that is never closed")
    if not seen_library:
        fail(0, "no library group")


def _number(word: str, name: str, at: int, fail) -> None:
    word = word.strip()
    if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
        fail(at, f"{word!r} where {name} needs a finite number")

"""Words (SPEC.md, Definitions: Words): project files speak in the project's own terms, so
no file says that a person did the work. A finding is a word in the first person, a phrase
that gives the work to a person (the hand or the eye as its means, a maker as its
subject) or one that names a tool as the maker of the code: KINDS below.

Read: the prose of every file in the checkout that git does not ignore (tracked or not).
Documents (Markdown, text, YAML, CSV, SPICE, views) are read whole; Python by its
comments and strings (docstrings, messages) that hold a space, an f-string's expressions
left out; Tcl, Ruby, shell and Makefiles by their comments and their quoted strings that
hold a space, substitutions left out. Identifiers, and strings of one word
(dictionary keys, units), are code, not prose.
Not read: binary files (they are listed), and tests/cases/words/, which holds the planted
phrases of this check's tests.

    PYTHONPATH=. .venv/bin/python -m ucharge.words      # prints each finding, exit 1 if any
"""
import io
import re
import subprocess
import sys
import tokenize
from pathlib import Path

from ucharge.kit import ROOT

EXEMPT = ("tests/cases/words/",)            # the planted phrases of tests/test_06_words.py
HASH_CODE = {".tcl", ".rb", ".sh"}
HASH_NAMES = {"Makefile", "run", ".gitignore", "requirements.txt"}

# Each pattern is written so that its own text does not match it (a letter class before
# the rest of the word), so this module is read like any other.
KINDS = {
    "first person": re.compile(
        r"\b[Ww]e(?:'(?:ve|re|d|ll))?\b|\b[Oo]ur(?:s|selves)?\b|\b[Mm](?:y|e|ine|yself)\b"
        r"|(?<![\d.] )(?<![\d.])\b[Uu]s\b|\b[Ll]et's\b|\b[I]'(?:m|ve|d|ll)\b"
        # the pronoun, not a current (V*I, I(VPWR), I = ...) nor a numeral (Section I)
        r"|(?<![\w*/+\-(.$%'\"`\[])(?<!ection )(?<!able )(?<!art )(?<!ig\. )"
        r"[I](?![\w*/+\-(.)=\[\]$'\"`])(?!\s*=)"),
    "work of a person": re.compile(
        r"\b[Bb]y\s+(?:hand|eye|a\s+(?:person|human))\b|\b[Mm]anual(?:ly)?\b|\b[Ee]yeball\w*"
        r"|\b[Hh]and[- ]?(?:made|tuned|picked|edited|checked|measured|drawn|placed|routed|coded"
        r"|crafted|typed|computed|counted|calculated|fixed|adjusted|entered|copied|built|wired"
        r"|laid|derived|worked|written(?!\s+(?:(?:SPICE|cell)\s+)?schematics?\b))\b"
        r"|\b[Ss]ome(?:one|body)\b|\b[Tt]eam\b"
        r"|\b[Aa]uthor(?:s|ed)?\b|\b[Dd]evelopers?\b|\b[Mm]aintainers?\b"),
    "tool as maker": re.compile(
        r"\b[C]laude\b|\b[C]hatGPT\b|\b[C]opilot\b|\b[L]LMs?\b|\b[Ll]anguage\s+models?\b"),
}


class WordsError(RuntimeError):
    """git could not list the checkout, or a listed file is missing."""


def checkout_files(root: Path = ROOT) -> list:
    """Every file of the checkout that git does not ignore, relative to root."""
    res = subprocess.run(["git", "-c", "safe.directory=*", "ls-files", "-z", "--cached", "--others",
                          "--exclude-standard"], cwd=root, capture_output=True, text=True)
    if res.returncode != 0 or not res.stdout.strip("\0"):
        raise WordsError(f"git ls-files in {root}: exit {res.returncode}, {res.stderr.strip() or 'no files'}")
    return sorted(res.stdout.strip("\0").split("\0"))


def _python(text):
    """(line, text) of each comment and of each string holding a space; an f-string's
    {expressions} are blanked (newlines kept), being code."""
    kinds = {tokenize.COMMENT, tokenize.STRING, getattr(tokenize, "FSTRING_MIDDLE", -1)}
    for tok in tokenize.generate_tokens(io.StringIO(text).readline):
        s = tok.string
        if tok.type == tokenize.STRING and "f" in s[:s.index(s[-1])].lower():
            s = re.sub(r"\{[^{}]*\}", lambda sub: re.sub(r"[^\n]", " ", sub.group(0)), s)
        if tok.type in kinds and (tok.type == tokenize.COMMENT or re.search(r"\s", s.strip())):
            yield tok.start[0], s


def _hash_code(text):
    """(line, text) of each '#' comment (not Ruby's '#{') and each quoted string holding a
    space, its substitutions ($name, ${name}, [command], #{expression}) blanked."""
    for n, line in enumerate(text.splitlines(), 1):
        m = re.search(r"(?:^|(?<=[\s;]))#(?!\{)", line)
        code = line[:m.start()] if m else line
        if m:
            yield n, line[m.start():]
        for dq, sq in re.findall(r'"((?:[^"\\]|\\.)*)"|\'((?:[^\'\\]|\\.)*)\'', code):
            s = re.sub(r"#\{[^{}]*\}|\$\{?\w+\}?|\[[^\[\]]*\]", lambda sub: " " * len(sub.group(0)), dq or sq)
            if re.search(r"\s", s.strip()):
                yield n, s


def prose(path: str, text: str):
    """(first line, text) of each piece of prose in a file."""
    p = Path(path)
    if p.suffix == ".py":
        return list(_python(text))
    if p.suffix in HASH_CODE or p.name in HASH_NAMES:
        return list(_hash_code(text))
    return [(1, text)]


def scan(text: str, first_line: int = 1) -> list:
    """[(line, words, kind)] in one piece of prose."""
    hits = [(first_line + text.count("\n", 0, m.start()), m.group(0), kind)
            for kind, pattern in KINDS.items() for m in pattern.finditer(text)]
    return sorted(hits)


def findings(root: Path = ROOT, files=None) -> tuple:
    """(['path:line: 'words' (kind)'], [binary files not read]) over the checkout."""
    files = checkout_files(root) if files is None else files
    found, binary = [], []
    for rel in files:
        if rel.startswith(EXEMPT):
            continue
        f = root / rel
        if not f.is_file():
            raise WordsError(f"{rel}: listed but not found under {root}")
        data = f.read_bytes()
        try:
            text = data.decode("utf-8")
        except UnicodeDecodeError:
            text = None
        if text is None or "\0" in text:
            binary.append(rel)
            continue
        for line, piece in prose(rel, text):
            found += [f"{rel}:{n}: {w!r} ({kind})" for n, w, kind in scan(piece, line)]
    return found, binary


def main():
    found, binary = findings()
    print("\n".join(found) or "no finding")
    print(f"not read (binary): {', '.join(binary) or 'none'}")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()

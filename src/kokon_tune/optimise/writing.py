"""Writing a search's best candidate into the sizing file, keeping every other line as it is."""

import re

from .records import OptimiseError

MARK = "# Sized by kokon-tune optimise"


def _section(text, table):
    match = re.search(rf"^\[{re.escape(table)}\]\s*$(.*?)(?=^\[|\Z)", text, re.M | re.S)
    if match is None:
        raise OptimiseError(f"the sizing file has no [{table}] table")
    return match


def set_keys(text, table, values):
    """The text with each key of `values` set in [table]; every key must be there once already."""
    section = _section(text, table)
    body = section.group(1)
    for key, value in values.items():
        pattern = rf"^{re.escape(key)}\s*=.*$"
        if len(re.findall(pattern, body, re.M)) != 1:
            raise OptimiseError(f"[{table}] must hold one {key} line")
        body = re.sub(pattern, lambda _: f"{key} = {value}", body, flags=re.M)
    return text[:section.start(1)] + body + text[section.end(1):]


def mark(text, table, note, flag="--write"):
    """The text with one line above [table] naming the run that sized it, in place of an older one."""
    section = _section(text, table)
    before = text[:section.start()]
    lines = before.split("\n")
    if len(lines) >= 2 and lines[-2].startswith(MARK):
        lines = lines[:-2] + [""]
        before = "\n".join(lines)
    return before + f"{MARK} {flag}: {note}\n" + text[section.start():]


def number(value):
    return f"{value:g}"

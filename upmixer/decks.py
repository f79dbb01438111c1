"""Bench decks of benches/, copied for one run with the corner's netlist and the run's parameters"""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# the includes that signoff fills in for each corner and sample
SIGNOFF_INCLUDES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class DeckError(ValueError):
    pass


def value_text(value):
    """A parameter value as a deck writes it."""
    if isinstance(value, bool):
        return str(int(value))
    if isinstance(value, (int, float)):
        return f"{value:.12g}"
    return str(value)


def copy(name, **params):
    """Text of benches/NAME.sp for one run.

    Its `.include $SIGNOFF_HEADER` and `.include $SIGNOFF_NETLIST` lines name the corner's files,
    its other includes name their files in benches/ or the project, and each parameter given
    replaces the value that one `.param` line of the deck sets. A parameter that no `.param` line
    sets, or that two set, is an error."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise DeckError(f"{path}: no such deck")
    lines = path.read_text().splitlines()

    # includes
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) != 2 or words[0].lower() != ".include":
            continue
        target = words[1]
        if target.startswith("$"):
            variable = target[1:]
            if variable not in SIGNOFF_INCLUDES:
                raise DeckError(f"{path}:{number + 1}: unknown include {target}")
            if variable not in os.environ:
                raise DeckError(f"{path}:{number + 1}: {variable} is not set")
            lines[number] = f".include {os.environ[variable]}"
        elif not Path(target).is_absolute():
            for base in (BENCHES, ROOT):
                if (base / target).is_file():
                    lines[number] = f".include {(base / target).resolve()}"
                    break
            else:
                raise DeckError(f"{path}:{number + 1}: no file {target} in benches/ or the project")

    # parameters
    for param, value in params.items():
        pattern = re.compile(rf"(?<![\w.]){re.escape(param)}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)", re.IGNORECASE)
        found = [number for number, line in enumerate(lines) if line.lower().startswith(".param") and pattern.search(line)]
        if len(found) != 1:
            raise DeckError(f"{path}: parameter {param} is set on {len(found)} .param lines, not one")
        number = found[0]
        lines[number] = pattern.sub(lambda _: f"{param}={value_text(value)}", lines[number], count=1)
    return "\n".join(lines) + "\n"

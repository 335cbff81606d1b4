import math
import pathlib
import re

from . import ngspice

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


def compose(deck_path, header, netlist, root, overrides=None):
    """A block bench deck made runnable outside signoff: the corner's header and cells ahead of its body.

    The deck's own title line is replaced, relative includes are made absolute from root, $ROOT becomes
    root as signoff makes it, and overrides ({name: value}) replace the values of .param or .csparam lines of
    the same name.
    """
    deck_path = pathlib.Path(deck_path)
    lines = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), deck_path.read_text()).splitlines()
    if not lines:
        raise DeckError(f"{deck_path} is empty")
    overrides = dict(overrides or {})
    body = []
    for line in lines[1:]:
        include = INCLUDE.match(line)
        if include:
            target = include.group(2).strip("\"'")
            if not pathlib.Path(target).is_absolute():
                target = str(pathlib.Path(root) / target)
            line = f"{include.group(1)}{target}"
        words = line.split()
        if words and words[0].lower() in (".param", ".csparam") and len(words) >= 2:
            name = words[1].split("=")[0].lower()
            if name in overrides:
                line = f"{words[0].lower()} {name}={overrides.pop(name)}"
        body.append(line)
    if overrides:
        raise DeckError(f"{deck_path} has no .param line for {', '.join(sorted(overrides))}")
    head = [f"{lines[0].strip()} (run from a command bench)", f".include {header}", f".include {netlist}"]
    return "\n".join(head + body) + "\n"


def figures(text, source="log"):
    """{name: value} of every 'name = number' line. A name printed twice, or a value that is not a finite
    number, is an error, because the two would be silently merged or read as a figure."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            number = float(value)
        except ValueError:
            raise DeckError(f"{source}: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise DeckError(f"{source}: {name} = {value} is not finite")
        if name in found:
            raise DeckError(f"{source}: {name} is printed twice")
        found[name] = number
    return found


def require(found, names, source="log"):
    missing = [name for name in names if name not in found]
    if missing:
        raise DeckError(f"{source}: no figure {', '.join(missing)} (printed: {', '.join(sorted(found)) or 'none'})")
    return [found[name] for name in names]


def run(folder, text, nice=None):
    """Run a composed deck in its own folder and return its figures. Any ngspice failure raises."""
    log = ngspice.run_deck(folder, text, nice)
    return figures(log, source=str(pathlib.Path(folder) / "run.log"))

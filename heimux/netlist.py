import pathlib


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text):
    """Subcircuit name -> (transistor count, [instantiated subcircuit names])."""
    subckts = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subckts[current] = [0, []]
        elif keyword == ".ends":
            current = None
        elif current is not None:
            _add_element(subckts[current], words)
    return subckts


def _add_element(entry, words):
    first = words[0][0].lower()
    if first in "mn":
        entry[0] += 1
    elif first == "x":
        names = []
        for word in words[1:]:
            if word.lower() == "params:" or "=" in word:
                break
            names.append(word)
        entry[1].append(names[-1].lower())


def count_devices(deck_text, libraries):
    """Transistors under the top level of a deck, through every subcircuit it instantiates."""
    subckts = {}
    for library in libraries:
        subckts.update(parse_subckts(pathlib.Path(library).read_text()))
    top = [0, []]
    inside = 0
    for line in _logical_lines(deck_text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside += 1
        elif keyword == ".ends":
            inside -= 1
        elif inside == 0 and not keyword.startswith("."):
            _add_element(top, words)

    memo = {}

    def total(name, trail=()):
        if name in trail:
            raise ValueError(f"subcircuit {name} instantiates itself")
        if name not in subckts:
            raise ValueError(f"subcircuit {name} is not defined in {', '.join(map(str, libraries))}")
        if name not in memo:
            own, children = subckts[name]
            memo[name] = own + sum(total(child, trail + (name,)) for child in children)
        return memo[name]

    return top[0] + sum(total(child) for child in top[1])

import re

import numpy as np

AVT = 1.2e-3 * 1e-6
FIN_HEIGHT = 32e-9
FIN_THICKNESS = 6.5e-9

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class MismatchError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MismatchError(f"'{text}' is not a number")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SUFFIXES[suffix.lower()] if suffix else value


def sigma_vt(nfin, length):
    """Threshold sigma in volts of a device of nfin fins and gate length in metres."""
    if nfin < 1 or length <= 0:
        raise MismatchError(f"no gate area for nfin={nfin}, L={length}")
    area = nfin * (2 * FIN_HEIGHT + FIN_THICKNESS) * length
    return AVT / np.sqrt(area)


def device_geometry(line):
    """(nfin, L) of a transistor line, or MismatchError."""
    body = line.split("$")[0]
    words = body.split()
    if not words or words[0][0].lower() != "n":
        raise MismatchError(f"not a transistor line: {line.strip()}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    if "delvtrand" in parameters:
        raise MismatchError(f"{words[0]} already carries delvtrand: {line.strip()}")
    missing = [key for key in ("nfin", "l") if key not in parameters]
    if missing:
        raise MismatchError(f"{words[0]} has no {' or '.join(missing)}, so its sigma is unknown: "
                            f"{line.strip()}")
    try:
        nfin = spice_number(parameters["nfin"])
        length = spice_number(parameters["l"])
    except MismatchError as error:
        raise MismatchError(f"{words[0]}: {error}: {line.strip()}") from None
    if nfin != int(nfin) or nfin < 1:
        raise MismatchError(f"{words[0]} has nfin={parameters['nfin']}, not a whole number of fins")
    return int(nfin), length


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] = lines[-1].rstrip() + " " + raw.lstrip()[1:].strip()
        else:
            lines.append(raw)
    return lines


def subckt_body(text, name):
    """Lines of .subckt name up to its .ends, header and .ends included."""
    lines = _logical_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            for stop in range(start + 1, len(lines)):
                if lines[stop].split()[:1] and lines[stop].split()[0].lower() == ".ends":
                    return lines[start:stop + 1]
            raise MismatchError(f"subcircuit {name} has no .ends")
    raise MismatchError(f"subcircuit {name} is not in the netlist")


def _copy(text, name, copy_name, shift_of):
    body = subckt_body(text, name)
    out = []
    draws = []
    for line in body:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            out.append(" ".join([words[0], copy_name] + words[2:]))
        elif first == ".ends":
            out.append(".ends")
        elif first.startswith("x"):
            # the devices of a nested cell would share one draw across every copy
            raise MismatchError(f"{name} instantiates a subcircuit, which gets no mismatch: {line.strip()}")
        elif first.startswith("n"):
            nfin, length = device_geometry(line)
            sigma = sigma_vt(nfin, length)
            shift = shift_of(words[0], sigma)
            device, _, comment = line.partition("$")
            text_line = f"{device.rstrip()} delvtrand={shift:.6e}"
            out.append(f"{text_line} ${comment}" if comment else text_line)
            draws.append((words[0], nfin, length, sigma, shift))
        else:
            out.append(line)
    return "\n".join(out) + "\n", draws


def mismatched_copy(text, name, copy_name, rng):
    """A copy of subcircuit name, renamed, with a drawn delvtrand on every transistor.

    Returns the copy's text and a list of (device, nfin, L, sigma, delvtrand).
    """
    return _copy(text, name, copy_name, lambda device, sigma: sigma * rng.standard_normal())


def mismatched_netlist(text, copies, seed):
    """The netlist with a mismatched copy appended for each (block, copy name), drawn in order.

    Each instance needs its own copy, because delvtrand on a line of a shared
    subcircuit would give every instance the same offset.
    """
    rng = np.random.default_rng(seed)
    parts = [text.rstrip() + "\n"]
    draws = {}
    for name, copy_name in copies:
        copy, values = mismatched_copy(text, name, copy_name, rng)
        parts.append(copy)
        draws[copy_name] = values
    return "\n".join(parts), draws


def shifted_netlist(text, copies, shifts):
    """The netlist with a copy appended for each (block, copy name), every delvtrand zero except
    those in shifts, a dict of copy name to {device: shift in sigmas}.

    Returns the text and the (device, nfin, L, sigma, delvtrand) lists as mismatched_netlist does.
    A copy or device in shifts that the netlist does not hold is an error.
    """
    names = {copy for _, copy in copies}
    unknown = sorted(set(shifts) - names)
    if unknown:
        raise MismatchError(f"no copy named {', '.join(unknown)}")
    parts = [text.rstrip() + "\n"]
    draws = {}
    for name, copy_name in copies:
        wanted = {device.lower(): value for device, value in shifts.get(copy_name, {}).items()}
        copy, values = _copy(text, name, copy_name,
                             lambda device, sigma: sigma * wanted.get(device.lower(), 0.0))
        found = {draw[0].lower() for draw in values}
        missing = sorted(device for device in shifts.get(copy_name, {}) if device.lower() not in found)
        if missing:
            raise MismatchError(f"{copy_name} has no device {', '.join(missing)}")
        parts.append(copy)
        draws[copy_name] = values
    return "\n".join(parts), draws

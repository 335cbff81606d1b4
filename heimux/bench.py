import os
import pathlib
import resource
import sys

from . import decks, mismatch, ngspice


class BenchError(RuntimeError):
    pass


def fail(message):
    raise BenchError(message)


def environment(names=("HEADER", "NETLIST", "DIR", "VDD"), numbers=("VDD",)):
    """The SIGNOFF_* variables of a command bench, by lower-case name. DIR becomes a resolved path and
    each of numbers a float; a missing one means the bench was not started by signoff."""
    env = {name.lower(): os.environ.get(f"SIGNOFF_{name}") for name in names}
    missing = [name for name in names if not env[name.lower()]]
    if missing:
        fail("not run by signoff: missing SIGNOFF_" + ", SIGNOFF_".join(missing))
    if "dir" in env:
        env["dir"] = pathlib.Path(env["dir"]).resolve()
    for name in numbers:
        env[name.lower()] = float(env[name.lower()])
    return env


def pwl(points):
    """PWL source text of (time, value) pairs."""
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


# what a bench's own measurement or simulation can raise; anything else is a bug and keeps its traceback
ERRORS = (BenchError, ngspice.SimulationError, decks.DeckError, mismatch.MismatchError, ValueError, KeyError,
          FileNotFoundError)


def core_seconds():
    """CPU time of this process and of every child it has waited for (the simulators), user and system."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_main(main, name, errors=()):
    """Exit with main's code, or with 1 and one line on stderr when the bench fails. A bench that ends
    well prints its cost in core-seconds last."""
    try:
        code = main()
    except ERRORS + tuple(errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cost_core_s = {core_seconds():.0f}")
    sys.exit(code)

import pathlib
import re
import subprocess
import time

from . import waves

# ngspice can exit 0 after an aborted run, so its log is read as well
FAILURES = [r"\berror\b", r"timestep too small", r"aborted", r"singular matrix"]


class SimulationError(RuntimeError):
    pass


# a singular matrix met at the operating point, before or inside gmin or source stepping, is retried by
# that stepping or the next, and harms nothing once a stepping completes, even after an earlier one failed
RECOVERED = re.compile(r"(?:(?:Warning: )?singular matrix.*\n"
                       r"|Note: Starting (?:dynamic gmin|true gmin|source|gmin) stepping\n"
                       r"|Warning: (?:dynamic gmin|true gmin|gmin|source) stepping failed\n"
                       r"|[ \t]*\n)+"
                       r"Note: (?:Dynamic gmin|True gmin|Source|gmin) stepping completed", re.IGNORECASE)


def check_log(text, source):
    text = RECOVERED.sub("stepping completed", text)
    for pattern in FAILURES:
        match = re.search(pattern, text, re.IGNORECASE)
        if match:
            start = text.rfind("\n", 0, match.start()) + 1
            end = text.find("\n", match.end())
            line = text[start:end if end >= 0 else len(text)].strip()
            raise SimulationError(f"ngspice reported '{line}' in {source}")


# Scheduling priority of the runs, as nice(1) takes it. A bench whose results no other run waits for may
# lower its own so that the longest one gets the cores first; it changes nothing in any simulation.
NICE = 0


def run_deck(folder, deck_text, nice=None):
    """Run one deck in its own folder and return the log text, once ngspice and its log show no failure.
    nice, or NICE where it is not given, is the run's scheduling priority."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    log = folder / "run.log"
    # stdout line-buffered, as signoff runs ngspice: block-buffered, its lines were broken by those of
    # stderr (a log held "OM = 27.000000", the tail of a "TNOM = 27.000000" that a warning had split)
    with open(log, "w") as handle:
        command = ["stdbuf", "-oL", "ngspice", "-b", "run.sp"]
        level = NICE if nice is None else nice
        if level:
            command = ["nice", "-n", str(int(level))] + command
        result = subprocess.run(command, cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
    check_log(text, log)
    return text


def run(folder, deck_text, final_time, nice=None):
    """Run one deck in its own folder; return its waves.txt, the wall time and the log text."""
    start = time.monotonic()
    text = run_deck(folder, deck_text, nice)
    elapsed = time.monotonic() - start
    data = waves.read_wrdata(pathlib.Path(folder) / "waves.txt")
    if data["time"][-1] < final_time * 0.999:
        raise SimulationError(
            f"run in {folder} stopped at {data['time'][-1]:.4e} s, before {final_time:.4e} s")
    return data, elapsed, text


def accepted_points(log_text):
    """Accepted time points of the last transient in a log that `rusage all` wrote."""
    found = re.findall(r"Accepted timepoints\s*=\s*(\d+)", log_text)
    if not found:
        raise SimulationError("the log has no count of accepted time points (rusage missing?)")
    return int(found[-1])

# ngspice runs
import os
import re
import subprocess
import tempfile
import time

# XSPICE cuts trtol from 7 to 1 once a deck has an A device, which slows every
# co-simulated run, so the decks keep 7 unless they ask for the tighter tolerance.
SPICEINIT_COMMON = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""
SPICEINIT = SPICEINIT_COMMON + "set xtrtol=7\n"
# A deck whose judged phase integrates the loop's own decisions keeps XSPICE's tighter tolerance:
# at 7 the settling run's phase drifted a picosecond over its hold at ff with a settled loop. Its
# finer time points need ten digits in wrdata, or two of them print as the same time.
ACCURATE_SPICEINIT = SPICEINIT_COMMON + "set numdgt=10\n"

FATAL = re.compile(
    r"(^\s*error\b|\berror:|simulation interrupted|timestep too small|singular matrix|"
    r"could not find a valid modelname|unknown subckt|no such vector|cannot open|"
    r"too few parameters|fatal)",
    re.IGNORECASE | re.MULTILINE,
)
# The kit varactor (cap_var_lvt) evaluates cosh() of its bias, and while ngspice
# steps gmin for the operating point it can try voltages that overflow it. The
# solver recovers, so that message is let through before the transient starts;
# anywhere else, or with any other error, the run fails.
VARACTOR_OVERFLOW = re.compile(r"^Error: [-+0-9.eE]+ out of range for cosh\n\s+in line b\.\S*\.bcg\n",
                               re.MULTILINE)
TRANSIENT_START = "Initial Transient Solution"
MEASURE_FAILED = re.compile(r"^\s*(\S+)\s*(?:=\s*)?failed", re.IGNORECASE | re.MULTILINE)
# A transient that stops in its first picosecond has not simulated the circuit at all:
# with the kit varactor, a deck whose operating point needed gmin stepping can start
# from a charge state that the first steps cannot follow, and which decks do so moves
# with the sixth digit of a preset. A smaller first step starts it again. A stop on the
# very first step is logged as "initial timepoint" with no time.
STOPPED = re.compile(r"timestep too small; (?:time = ([-+0-9.eE]+)|initial timepoint)", re.IGNORECASE)
FIRST_PICOSECOND = 1e-12
# The last try tightens the Newton tolerance, which the extracted core's varactors need in
# some decks whatever the first step.
START_OPTIONS = ".options reltol=1e-4\n"


class SimulationError(RuntimeError):
    """An ngspice run that failed, or whose log shows a failure."""


class StartError(SimulationError):
    """A transient that stopped within its first picosecond."""


def stopped_at_start(text):
    """True when the log shows the transient stopping on a too-small step within its first picosecond."""
    found = STOPPED.search(text)
    return bool(found) and (found.group(1) is None or float(found.group(1)) < FIRST_PICOSECOND)


def write_spiceinit(folder, text=SPICEINIT):
    """Put .spiceinit in folder by an atomic rename: an ngspice starting beside it never reads half a file."""
    target = os.path.join(folder, ".spiceinit")
    if os.path.exists(target):
        with open(target) as handle:
            if handle.read() == text:
                return
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".spiceinit.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, target)


def run(deck_text, folder, name, timeout, init=SPICEINIT):
    """Write deck_text to folder/name.sp, run ngspice in batch and return the log text."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder, init)
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    started = time.time()
    print(f"spice: {name} started", flush=True)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", log, deck],
            cwd=folder, timeout=timeout, capture_output=True, text=True,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    text = open(log).read() if os.path.exists(log) else ""
    text += result.stdout + result.stderr
    print(f"spice: {name} took {time.time() - started:.0f} s", flush=True)
    if stopped_at_start(text):
        raise StartError(f"{name}: the transient stopped in its first picosecond; see {log}")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}; see {log}")
    check_log(text, f"{name} ({log})")
    return text


def run_deck(source, folder, params, timeout, first_step=None, smaller_steps=(), init=SPICEINIT):
    """Run the deck source in folder beside params.sp, which holds params.

    A transient deck starts with the print step first_step, a parameter that this
    writes. If the transient stops in its first picosecond, it runs again with each
    of smaller_steps in turn, and then once more with the last step and a tighter
    reltol, and every try is printed. Returns the log text.
    """
    name = os.path.splitext(os.path.basename(source))[0]
    try:
        with open(source) as handle:
            deck_text = handle.read()
    except OSError as error:
        raise SimulationError(f"no deck {source}: {error}") from error
    os.makedirs(folder, exist_ok=True)
    tries = [(step, "") for step in [first_step] + list(smaller_steps)]
    tries.append((tries[-1][0], START_OPTIONS))
    for index, (step, options) in enumerate(tries):
        if index:
            print(f"spice: {name} stopped in its first picosecond; again with a first step of {step:.3g} s"
                  + (f" and {options.strip()}" if options else ""), flush=True)
        with open(os.path.join(folder, "params.sp"), "w") as handle:
            handle.write(params + ("" if step is None else f".param first_step={step:.3e}\n") + options)
        try:
            return run(deck_text, folder, name, timeout, init)
        except StartError as error:
            last = error
    raise last


def check_log(text, name):
    """Raise on an error or a failed measure in an ngspice log."""
    start = text.find(TRANSIENT_START)
    if start > 0:
        text = VARACTOR_OVERFLOW.sub("", text[:start]) + text[start:]
    fatal = FATAL.search(text)
    if fatal:
        raise SimulationError(f"{name}: {fatal.group(0).strip()}")
    failed = MEASURE_FAILED.search(text)
    if failed:
        raise SimulationError(f"{name}: measure {failed.group(1)} failed")


def initial_solution(text):
    """Node voltages of the Initial Transient Solution table in an ngspice log, as {node: volts}.

    Branch currents (names with #) are left out.
    """
    start = text.find(TRANSIENT_START)
    if start < 0:
        raise SimulationError("the log holds no Initial Transient Solution")
    solution = {}
    for line in text[start:].splitlines()[1:]:
        fields = line.split()
        if not fields:
            if solution:
                break
            continue
        if fields == ["Node", "Voltage"] or all(set(field) == {"-"} for field in fields):
            continue
        try:
            if len(fields) != 2:
                raise ValueError("two fields expected")
            value = float(fields[1])
        except ValueError as error:
            raise SimulationError(f"unreadable line in the Initial Transient Solution: {line.strip()!r}") from error
        if "#" not in fields[0]:
            solution[fields[0]] = value
    if not solution:
        raise SimulationError("the Initial Transient Solution holds no node")
    return solution


def measures(text, names):
    """Values of named measures (name = value) from an ngspice log; each must be there."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not found:
            raise SimulationError(f"measure {name} is not in the log")
        values[name] = float(found[-1])
    return values

# ==============================================================================
# spice.py : run ngspice decks and check their logs
# ==============================================================================

import os
import re
import resource
import subprocess
import threading

# Lines of an ngspice log that void a run even when it exits 0. A "singular
# matrix" warning is left out because ngspice prints it during gmin stepping and
# then recovers; a run that does not recover stops with one of these.
FATAL = re.compile(r"(?im)^.*(^\s*error\b|aborted|timestep too small|simulation interrupted|"
                   r"no such vector|could not find|unable to find definition|op failed).*$")


class SpiceError(RuntimeError):
    pass


def start_up(workdir):
    """Give a run folder the start-up lines that signoff otherwise supplies.

    Under signoff, SPICE_USERINIT_DIR points at its own start-up file, which loads
    the BSIM-CMG plug-in and sets one thread. A run made by hand has no such file,
    so one is written into the run folder.
    """
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    # Runs in parallel threads may share a folder, so the file is replaced whole
    # and never seen half written.
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    target = os.path.join(workdir, ".spiceinit")
    partial = f"{target}.{os.getpid()}.{threading.get_ident()}"
    with open(partial, "w") as handle:
        handle.write("set num_threads=1\n")
        handle.write(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    os.replace(partial, target)


def print_cpu():
    """Print bench_cpu_s, the CPU time of this bench and its simulators so far."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    print(f"bench_cpu_s = {total:.0f}")


def header_lines(header, netlist, *includes):
    """The .include lines that put the corner, the leaf cells and the levels above into a deck."""
    lines = [f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}"]
    lines += [f".include {os.path.abspath(path)}" for path in includes]
    return "\n".join(lines)


PAUSE = re.compile(r"(?m)^\s*(run )?simulation interrupted\s*$")
STOP_MET = re.compile(r"(?m)^\s*\d+\s*: condition met: stop")


def run(deck, workdir, name, timeout_s=3600, expect=(), pauses=0):
    """Write deck as NAME.sp in workdir, run ngspice in batch mode there, and return the log.

    expect lists files that the run must leave behind. A non-zero exit, a fatal word in
    the log or a missing file raises SpiceError with a one-line reason. pauses is the
    number of stops that the deck's own control lines set, each of which interrupts
    the run once, and exactly that many must be met.
    """
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    deck_path = os.path.join(workdir, f"{name}.sp")
    log_path = os.path.join(workdir, f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    start_up(workdir)

    # An output left by an earlier run in the same folder must not pass for this one's
    for path in expect:
        full = os.path.join(workdir, path)
        if os.path.exists(full):
            os.remove(full)

    try:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=workdir, capture_output=True,
                                text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran past {timeout_s} s") from None
    log = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(log)

    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exit code {result.returncode}, see {log_path}")
    checked = log
    if pauses:
        met = len(STOP_MET.findall(log))
        if met != pauses:
            raise SpiceError(f"{name}: {met} of the deck's {pauses} stops met, see {log_path}")
        checked, interrupted = PAUSE.subn("", log, count=pauses)
        if interrupted != pauses:
            raise SpiceError(f"{name}: {interrupted} pauses for {pauses} stops, see {log_path}")
    match = FATAL.search(checked)
    if match:
        raise SpiceError(f"{name}: '{match.group(0).strip()[:120]}' in {log_path}")
    for path in expect:
        full = os.path.join(workdir, path)
        if not os.path.isfile(full) or os.path.getsize(full) == 0:
            raise SpiceError(f"{name}: no output file {path}, see {log_path}")
    return log

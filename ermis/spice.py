# ==============================================================================
# spice.py : run ngspice decks and check their logs
# ==============================================================================

import os
import re
import resource
import subprocess
import tempfile
import threading

# Lines of an ngspice log that void a run even when it exits 0. A "singular
# matrix" warning is left out because ngspice prints it during gmin stepping and
# then recovers; a run that does not recover stops with one of these.
FATAL = re.compile(r"(?im)^.*(^\s*error\b|aborted|timestep too small|simulation interrupted|"
                   r"no such vector|could not find|unable to find definition|op failed).*$")


# Every ngspice run of this process, with its own CPU seconds
RUNS = []
RUNS_LOCK = threading.Lock()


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


def _simulate(deck_path, workdir, name, timeout_s):
    """Run ngspice on a deck, and return its exit code, its output and its own CPU time.

    The child is reaped with wait4, so that its CPU time is its own even while other
    threads of the bench run simulators of their own.
    """
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", deck_path], cwd=workdir, stdout=out,
                                   stderr=err, text=True)
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout_s, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        if expired.is_set():
            raise SpiceError(f"{name}: ngspice ran past {timeout_s} s")
        out.seek(0)
        err.seek(0)
        return process.returncode, out.read() + err.read(), usage.ru_utime + usage.ru_stime


def cpu_since(mark=0):
    """CPU seconds of the ngspice runs of this process from run number mark on, and the
    number of runs so far, to mark the next stage."""
    with RUNS_LOCK:
        return sum(cpu for _, cpu in RUNS[mark:]), len(RUNS)


def cpu_by_part(root, depth=1):
    """CPU seconds of this process's ngspice runs under root, summed by the first depth
    parts of each run's path below root (folder names, or the run's own name)."""
    root = os.path.abspath(root)
    parts = {}
    with RUNS_LOCK:
        runs = list(RUNS)
    for path, cpu in runs:
        relative = os.path.relpath(path, root)
        if relative.startswith(os.pardir):
            continue
        key = "/".join(relative.split(os.sep)[:depth])
        parts[key] = parts.get(key, 0.0) + cpu
    return parts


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

    returncode, log, cpu = _simulate(deck_path, workdir, name, timeout_s)
    with open(log_path, "w") as handle:
        handle.write(log)
    with RUNS_LOCK:
        RUNS.append((os.path.join(workdir, name), cpu))
    with open(os.path.join(workdir, f"{name}.cpu"), "w") as handle:
        handle.write(f"{cpu:.2f}\n")

    if returncode != 0:
        raise SpiceError(f"{name}: ngspice exit code {returncode}, see {log_path}")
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

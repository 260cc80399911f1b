# ==============================================================================
# runcache.py : reuse the output of an ngspice run whose circuit and commands match
# ==============================================================================
# A deck's key is the SHA-256 of what ngspice reads: the deck with every .include
# and .lib expanded, the subcircuits that its instances reach (a cell that the deck
# never instantiates does not enter the key), everything outside subcircuits (models,
# parameters, options, sources, commands), the start-up file and the simulator
# itself. A run whose key is stored gets back its log and the wrdata files that it
# wrote; ngspice runs one thread here, so the same key gives the same output.
#
# What the key leaves out must not change a result: the paths of included files
# (their contents enter instead) and the run folder's own path. A deck that loads
# a code model or a compiled logic (d_cosim), or that writes a file other than by a
# wrdata command with a relative name, is never stored. A stored entry that is
# missing a file is a miss, and the run is made.

import hashlib
import os
import re
import shutil
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_DIR = os.path.join(ROOT, "build", "runcache")

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(\s+\S+)?\s*$", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
WRDATA = re.compile(r"^\s*wrdata\s+(\S+)", re.I)
# Commands or devices whose output or input lies outside the deck and its wrdata files
UNCACHED = re.compile(r"(?im)(^\s*(write|wrs2p|shell|codemodel|load|source|osdi|pre_osdi|"
                      r"set\s+rawfile|fprintf)\b|^\s*(print|echo)\b.*>|\bd_cosim\b)")

_TOOL = {}


class Uncacheable(Exception):
    pass


def directory():
    """The store's folder: ERMIS_RUN_CACHE, or build/runcache of this tree; 'off' disables it."""
    return os.environ.get("ERMIS_RUN_CACHE", DEFAULT_DIR)


def enabled():
    return directory().lower() != "off"


def _logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def expand(text, base, seen=()):
    """Deck text with every .include and .lib replaced by the file's own expanded lines."""
    out = []
    for line in _logical_lines(text):
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        path = match.group(2).strip("\"'")
        if not os.path.isabs(path):
            path = os.path.join(base, path)
        path = os.path.realpath(path)
        if path in seen:
            raise Uncacheable(f"{path} includes itself")
        if not os.path.isfile(path):
            raise Uncacheable(f"{path}: no such file")
        with open(path, errors="replace") as handle:
            inner = handle.read()
        section = (match.group(3) or "").strip().lower()
        if section:
            # A .lib section: the whole file enters, with the section's name.
            out.append(f".lib-section {section}")
        out += expand(inner, os.path.dirname(path), seen + (path,))
    return out


def _instance_target(line):
    """Subcircuit that an X line instantiates: its last token that is not a parameter."""
    line = re.sub(r"\s*=\s*", "=", line.strip())
    tokens = [t for t in line.split() if "=" not in t and t.lower() != "params:"]
    tokens = tokens[1:]
    return tokens[-1].lower() if tokens else None


def split_circuit(lines):
    """(top-level lines, {subckt name: its lines}) of an expanded deck."""
    top, subckts, current, depth = [], {}, None, 0
    for line in lines:
        match = SUBCKT.match(line)
        if match and current is None:
            current = match.group(1).lower()
            subckts[current] = [line]
            depth = 1
            continue
        if current is not None:
            subckts[current].append(line)
            if SUBCKT.match(line):
                depth += 1
            elif ENDS.match(line):
                depth -= 1
                if depth == 0:
                    current = None
            continue
        top.append(line)
    if current is not None:
        raise Uncacheable(f"subcircuit {current} has no .ends")
    return top, subckts


def reached(top, subckts):
    """Names of the subcircuits that the top level's X lines reach, through each other."""
    names, stack = set(), []
    stack += [_instance_target(line) for line in top if line[:1].lower() == "x"]
    while stack:
        name = stack.pop()
        if name is None or name in names or name not in subckts:
            continue
        names.add(name)
        stack += [_instance_target(line) for line in subckts[name][1:] if line[:1].lower() == "x"]
    return sorted(names)


def _tool_identity():
    """The simulator's version line and the start-up file's lines that every run reads."""
    if "id" not in _TOOL:
        path = shutil.which("ngspice") or "ngspice"
        stat = os.stat(path) if os.path.exists(path) else None
        _TOOL["id"] = f"{path} {stat.st_size if stat else 0} {stat.st_mtime_ns if stat else 0}"
    return _TOOL["id"]


def _startup(workdir):
    """Text of the start-up file that the run reads, with the plug-in's contents hashed."""
    folder = os.environ.get("SPICE_USERINIT_DIR") or workdir
    path = os.path.join(folder, ".spiceinit")
    if not os.path.isfile(path):
        return ""
    with open(path) as handle:
        text = handle.read()
    # signoff's start-up file names the project's root as a source path. A copy of
    # the project at another path reads the same files, whose contents are keyed.
    parts = [text.replace(ROOT, "<root>")]
    for match in re.finditer(r"(?im)^\s*osdi\s+(\S+)", text):
        plugin = match.group(1).strip("\"'")
        if os.path.isfile(plugin):
            with open(plugin, "rb") as handle:
                parts.append(hashlib.sha256(handle.read()).hexdigest())
    return "\n".join(parts)


def key(deck, workdir):
    """(key, output files) of a deck, or Uncacheable with the reason."""
    if UNCACHED.search(deck):
        raise Uncacheable("the deck loads or writes outside its wrdata files")
    lines = expand(deck, workdir)
    top, subckts = split_circuit(lines)
    outputs = []
    for line in top:
        match = WRDATA.match(line)
        if match:
            name = match.group(1)
            if os.path.isabs(name) or ".." in name.split("/"):
                raise Uncacheable(f"wrdata writes {name} outside the run folder")
            outputs.append(name)
    if UNCACHED.search("\n".join(lines)):
        raise Uncacheable("an included file loads or writes outside its wrdata files")
    digest = hashlib.sha256()
    for part in [_tool_identity(), _startup(workdir), *top]:
        digest.update(part.replace(workdir, "<run>").encode())
        digest.update(b"\n")
    for name in reached(top, subckts):
        digest.update(("\n".join(subckts[name]) + "\n").encode())
    return digest.hexdigest(), outputs


def _complete(folder):
    manifest = os.path.join(folder, "manifest")
    if not os.path.isfile(manifest) or not os.path.isfile(os.path.join(folder, "log")):
        return False
    with open(manifest) as handle:
        files = [line.strip() for line in handle if line.strip()]
    return all(os.path.isfile(os.path.join(folder, "files", name)) for name in files)


def fetch(entry_key, workdir, expect):
    """The stored log, with the stored files copied into workdir, or None on a miss."""
    folder = os.path.join(directory(), entry_key[:2], entry_key)
    manifest = os.path.join(folder, "manifest")
    if not os.path.isfile(manifest):
        return None
    with open(manifest) as handle:
        files = [line.strip() for line in handle if line.strip()]
    if not all(os.path.isfile(os.path.join(folder, "files", name)) for name in files):
        return None
    if not all(name in files for name in expect):
        return None
    log_path = os.path.join(folder, "log")
    if not os.path.isfile(log_path):
        return None
    for name in files:
        target = os.path.join(workdir, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copyfile(os.path.join(folder, "files", name), target)
    with open(log_path) as handle:
        return handle.read()


def store(entry_key, workdir, outputs, log):
    """Keep a finished run's log and wrdata files under its key; a race keeps the first."""
    root = directory()
    folder = os.path.join(root, entry_key[:2], entry_key)
    if os.path.isdir(folder):
        if _complete(folder):
            return
        shutil.rmtree(folder, ignore_errors=True)
    if not all(os.path.isfile(os.path.join(workdir, name)) for name in outputs):
        return
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    partial = tempfile.mkdtemp(prefix=".partial-", dir=os.path.dirname(folder))
    try:
        for name in outputs:
            target = os.path.join(partial, "files", name)
            os.makedirs(os.path.dirname(target), exist_ok=True)
            shutil.copyfile(os.path.join(workdir, name), target)
        with open(os.path.join(partial, "log"), "w") as handle:
            handle.write(log)
        with open(os.path.join(partial, "manifest"), "w") as handle:
            handle.write("".join(f"{name}\n" for name in outputs))
        os.rename(partial, folder)
    except OSError:
        shutil.rmtree(partial, ignore_errors=True)

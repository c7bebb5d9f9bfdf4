"""ngspice runs kept by the content of what they simulate, so a deck that several benches run is simulated once."""

import fcntl
import hashlib
import json
import os
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from komtra import ngspice
from komtra.netlist import NetlistError, parse_netlist, words

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "cache" / "ngspice"


@lru_cache(maxsize=None)
def _ngspice_version():
    result = subprocess.run(["ngspice", "-v"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return result.stdout.strip()


def _included(line):
    """Path of an .include or .lib card, or None."""
    items = words(line)
    if len(items) < 2 or items[0].lower() not in (".include", ".inc", ".lib"):
        return None
    return Path(items[1].strip("\"'"))


def _installed(path):
    """True for a file of the process kit, which does not change between runs."""
    kit = os.environ.get("PDK_ROOT")
    return bool(kit) and Path(path).resolve().is_relative_to(Path(kit).resolve())


def _reachable(top, blocks):
    """Names of the subcircuits that the instances TOP call, directly or further down."""
    seen, waiting = set(), [name.lower() for name in top]
    while waiting:
        name = waiting.pop()
        if name in seen or name not in blocks:
            continue
        seen.add(name)
        waiting += [item.model.lower() for item in blocks[name].instances if item.kind == "x" and item.model]
    return seen


def key(deck):
    """Digest of DECK with what it includes: every file but the kit's, and of each netlist only
    the subcircuits that the deck reaches, so a change to a cell that a deck does not use leaves
    its key alone."""
    digest = hashlib.sha256()
    digest.update(_ngspice_version().encode())
    digest.update(ngspice.SPICEINIT.encode())

    # the included files count by their content, wherever the bench's folder is
    lines = deck.splitlines()
    pending = [path for path in map(_included, lines) if path is not None]
    digest.update("\n".join(line for line in lines if _included(line) is None).encode())

    blocks, loose = {}, []
    while pending:
        path = pending.pop(0)
        if _installed(path):
            continue
        if not path.is_file():
            raise ngspice.SimulationError(f"the deck includes {path}, which is missing")
        text = path.read_text(errors="replace")
        try:
            netlist = parse_netlist(text, str(path))
        except NetlistError:
            loose.append(text)
            continue
        for block in netlist.blocks:
            blocks[block.name.lower()] = block
        loose += netlist.lines
        pending += [found for found in map(_included, netlist.cards) if found is not None]

    top = [item.model for item in parse_netlist(deck, "deck").instances if item.kind == "x" and item.model]
    for text in loose:
        digest.update(text.encode())
    for name in sorted(_reachable(top, blocks)):
        digest.update("\n".join(blocks[name].lines).encode())
    return digest.hexdigest()


def run(deck, folder, name, expect=(), cache=CACHE):
    """ngspice.run with the log and the EXPECT files kept under CACHE by the deck's key.

    A run of the same key reads them back, and its folder gets NAME.reused with the key. Runs
    of one key wait for each other, so the deck is simulated once.
    """
    folder = Path(folder)
    entry = Path(cache) / key(deck)
    entry.parent.mkdir(parents=True, exist_ok=True)
    with open(entry.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        manifest = entry / "manifest.json"
        if manifest.is_file():
            kept = json.loads(manifest.read_text())
            kept_files = [*expect, "log.txt"]
            if kept.get("expect") == list(expect) and all((entry / item).is_file() for item in kept_files):
                folder.mkdir(parents=True, exist_ok=True)
                (folder / f"{name}.spice").write_text(deck)
                for item in expect:
                    shutil.copyfile(entry / item, folder / item)
                log = (entry / "log.txt").read_text(errors="replace")
                (folder / f"{name}.log").write_text(log)
                (folder / f"{name}.reused").write_text(f"{entry.name}, first run as {kept['name']} in {kept['folder']}\n")
                return log

        log = ngspice.run(deck, folder, name, expect)
        partial = entry.with_suffix(".partial")
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for item in expect:
            shutil.copyfile(folder / item, partial / item)
        (partial / "log.txt").write_text(log)
        (partial / "manifest.json").write_text(json.dumps({"name": name, "folder": str(folder), "expect": list(expect)}))
        shutil.rmtree(entry, ignore_errors=True)
        partial.rename(entry)
        return log

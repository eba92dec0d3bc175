"""Finished ngspice runs kept by a hash of everything that decides their result."""

# The key replaces each included file by the hash of its contents, so the run folder's path does
# not matter but every netlist byte does. A job that meets a key that another job is running waits
# on the key's lock and then takes the stored log and raw file.

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

FORMAT = 1
# A .lib line with one word opens a section of a library file and names no file.
INCLUDE = re.compile(r"(?im)^([ \t]*\.(?:include|inc)[ \t]+|[ \t]*\.lib[ \t]+(?=\S+[ \t]+\S))(\"[^\"]+\"|'[^']+'|\S+)(.*)$")
OSDI = re.compile(r"(?im)^\s*osdi\s+(\S+)")
_version = None


class StoreError(Exception):
    pass


def digest(data):
    return hashlib.sha256(data).hexdigest()


def ngspice_version():
    global _version
    if _version is None:
        try:
            done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise StoreError(f"ngspice -v did not run: {error}") from None
        found = re.search(r"ngspice-\S+", done.stdout)
        if done.returncode != 0 or not found:
            raise StoreError("ngspice -v printed no version")
        _version = done.stdout.strip()
    return _version


def file_digest(path, seen=()):
    """Hash of a SPICE file with each file it includes replaced by that file's own hash."""
    path = Path(path).resolve()
    if path in seen:
        raise StoreError(f"{path} includes itself")
    try:
        text = path.read_text(errors="surrogateescape")
    except OSError as error:
        raise StoreError(f"cannot read {path}: {error.strerror}") from None
    return digest(resolved_text(text, path.parent, (*seen, path)).encode(errors="surrogateescape"))


def resolved_text(text, folder, seen=()):
    def replace(match):
        name = match.group(2).strip("\"'")
        target = Path(name) if os.path.isabs(name) else Path(folder) / name
        return f"{match.group(1)}<{file_digest(target, seen)}>{match.group(3)}"

    return INCLUDE.sub(replace, text)


def init_digest(spiceinit):
    """Hash of the .spiceinit with each OSDI library it loads in place of its path."""
    text = Path(spiceinit).read_text()

    def replace(match):
        try:
            return f"osdi <{digest(Path(match.group(1)).read_bytes())}>"
        except OSError as error:
            raise StoreError(f"cannot read {match.group(1)}: {error.strerror}") from None

    return digest(OSDI.sub(replace, text).encode())


def key(deck_text, folder, spiceinit, settings):
    """The key of one run: deck, included files, init, version and settings (a dict)."""
    parts = dict(format=FORMAT, deck=digest(resolved_text(deck_text, folder).encode(errors="surrogateescape")),
                 init=init_digest(spiceinit), ngspice=ngspice_version(), settings=settings)
    return digest(json.dumps(parts, sort_keys=True).encode())


class Store:
    def __init__(self, folder):
        self.folder = Path(folder)

    def entry(self, name):
        return self.folder / name[:2] / name

    def read(self, name):
        """(log text, raw bytes or None, cpu seconds) of a whole entry, else None; a broken entry is removed."""
        place = self.entry(name)
        if not place.is_dir():
            return None
        try:
            record = json.loads((place / "record.json").read_text())
            log = (place / "log.txt").read_bytes()
            if record["key"] != name or record["log"] != digest(log):
                raise ValueError("log does not match its record")
            raw = None
            if record["raw"] is not None:
                raw = (place / "run.raw").read_bytes()
                if record["raw"] != digest(raw):
                    raise ValueError("raw file does not match its record")
            cpu = float(record["cpu"])
        except (OSError, ValueError, KeyError, TypeError):
            shutil.rmtree(place, ignore_errors=True)
            return None
        return log.decode(errors="replace"), raw, cpu

    def write(self, name, log, raw, cpu):
        """Store a finished run; the entry appears whole or not at all."""
        place = self.entry(name)
        place.parent.mkdir(parents=True, exist_ok=True)
        staging = Path(tempfile.mkdtemp(prefix=f".{name[:8]}-", dir=place.parent))
        try:
            log_bytes = log.encode(errors="replace")
            (staging / "log.txt").write_bytes(log_bytes)
            if raw is not None:
                (staging / "run.raw").write_bytes(raw)
            record = dict(key=name, cpu=cpu, log=digest(log_bytes), raw=None if raw is None else digest(raw))
            (staging / "record.json").write_text(json.dumps(record))
            shutil.rmtree(place, ignore_errors=True)
            os.rename(staging, place)
        finally:
            shutil.rmtree(staging, ignore_errors=True)

    def fetch(self, name, produce):
        """(log, raw bytes, CPU seconds, reused) of the run, from the store or from produce().

        produce() runs the simulation and returns its log, raw bytes and CPU seconds, or raises,
        which stores nothing.
        """
        with self.lock(name):
            found = self.read(name)
            if found is not None:
                return (*found, True)
            log, raw, cpu = produce()
            self.write(name, log, raw, cpu)
            return log, raw, cpu, False

    def lock(self, name):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "locks").mkdir(exist_ok=True)
        return _Lock(self.folder / "locks" / f"{name}.lock")


class _Lock:
    """An exclusive flock, held across processes until the run is stored."""

    def __init__(self, path):
        self.path = path

    def __enter__(self):
        self.handle = open(self.path, "a")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        return self

    def __exit__(self, *_):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()

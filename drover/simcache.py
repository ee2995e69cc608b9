# Cache of ngspice runs
import functools
import hashlib
import json
import os
import re
import shutil
import uuid
from pathlib import Path

MANIFEST = "manifest.json"
VERSION = "1"

# A .lib with a path and a section, or an .include; a .lib with one word opens a section and names no file
INCLUDE = re.compile(r"^\s*\.(lib\s+(\S+)\s+\S+|inc(?:lude)?\s+(\S+))", re.IGNORECASE)


def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def included(text, folder):
    """Files that the .lib and .include lines of a netlist name, relative paths taken from its folder."""
    found = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            name = (match.group(2) or match.group(3)).strip("\"'")
            found.append(Path(os.path.normpath(Path(folder) / name)))
    return found


@functools.lru_cache(maxsize=None)
def model_digest(path):
    """Digest of a model file and of every file it includes, read once a process.

    Every .lib and .include line is followed, whatever section it stands in, so that a change anywhere in the
    files that a deck can reach misses the cache. A file that is missing enters as missing.
    """
    digest = hashlib.sha256()
    seen = set()
    waiting = [Path(path)]
    while waiting:
        current = waiting.pop()
        if current in seen:
            continue
        seen.add(current)
        digest.update(f"{current}\n".encode())
        try:
            data = current.read_bytes()
        except OSError:
            digest.update(b"missing\n")
            continue
        digest.update(hashlib.sha256(data).hexdigest().encode() + b"\n")
        waiting += sorted(included(data.decode(errors="replace"), current.parent), reverse=True)
    return digest.hexdigest()


def deck_key(text, folder, setup=""):
    """Key of a deck: its text, the start-up file beside it and the content of every model file it reaches."""
    digest = hashlib.sha256(f"drover ngspice cache {VERSION}\n".encode())
    for part in (text, setup):
        digest.update(hashlib.sha256(part.encode()).hexdigest().encode() + b"\n")
    for path in included(text, folder):
        digest.update(model_digest(path).encode() + b"\n")
    return digest.hexdigest()


def snapshot(folder):
    """Size and time of change of every file under a folder, by relative path."""
    folder = Path(folder)
    found = {}
    for path in folder.rglob("*"):
        if path.is_file():
            status = path.stat()
            found[path.relative_to(folder).as_posix()] = (status.st_size, status.st_mtime_ns)
    return found


class DeckCache:
    """Finished ngspice runs under root/<key>/, each with every file the run wrote and a manifest of their
    digests."""

    def __init__(self, root):
        self.root = Path(root)

    def entry(self, key):
        return self.root / key

    def valid(self, key, text, deck_name):
        """The manifest of an entry whose files are all present and whole, or None."""
        place = self.entry(key)
        try:
            manifest = json.loads((place / MANIFEST).read_text())
            files = manifest["files"]
            if manifest.get("version") != VERSION or deck_name not in files:
                return None
            for name, (size, digest) in files.items():
                if Path(name).is_absolute() or ".." in Path(name).parts:
                    return None
                path = place / name
                if path.stat().st_size != size or file_digest(path) != digest:
                    return None
            if (place / deck_name).read_text() != text:
                return None
        except (OSError, ValueError, KeyError, TypeError, AttributeError):
            return None
        return manifest

    def restore(self, key, text, deck_name, folder):
        """Copy a whole entry's files into folder; False for a missing, partial or corrupt entry."""
        manifest = self.valid(key, text, deck_name)
        if manifest is None:
            return False
        for name in manifest["files"]:
            target = Path(folder) / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(self.entry(key) / name, target)
        return True

    def store(self, key, text, deck_name, folder, names):
        """Keep the named files of a finished run under its key.

        The entry is written in a temporary folder and renamed into place, so that no reader sees it half
        written. A corrupt entry already there is replaced; a valid one written meanwhile by another process is
        kept.
        """
        self.root.mkdir(parents=True, exist_ok=True)
        temporary = self.root / f".tmp-{key[:16]}-{os.getpid()}-{uuid.uuid4().hex[:8]}"
        try:
            files = {}
            for name in sorted(names):
                target = temporary / name
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(Path(folder) / name, target)
                files[name] = [target.stat().st_size, file_digest(target)]
            (temporary / MANIFEST).write_text(json.dumps({"version": VERSION, "files": files}, indent=1) + "\n")
            self.publish(key, text, deck_name, temporary)
        finally:
            shutil.rmtree(temporary, ignore_errors=True)

    def publish(self, key, text, deck_name, temporary):
        place = self.entry(key)
        try:
            os.rename(temporary, place)
            return
        except OSError:
            if not place.exists():
                raise

        # Move a corrupt entry aside before renaming the new one in; a valid one stays
        if self.valid(key, text, deck_name) is not None:
            return
        stale = self.root / f".stale-{key[:16]}-{uuid.uuid4().hex[:8]}"
        try:
            os.rename(place, stale)
            os.rename(temporary, place)
        except OSError:
            pass
        shutil.rmtree(stale, ignore_errors=True)

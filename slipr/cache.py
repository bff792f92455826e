# ------------------------------------------------------------------------------
# slipr/cache.py  Measured results of finished runs, keyed by inputs
# ------------------------------------------------------------------------------

import functools
import hashlib
import json
import os
import re
import sys
from pathlib import Path

from . import kit, provenance
from .files import write_text

# Changed with the stored layout or the key's contents
FORMAT = 1

# Lines that read another file or set a search folder
_INCLUDE    = re.compile(r"^\s*\.(include|inc|lib)\s+(.*)$", re.I)
_SOURCEPATH = re.compile(r"^\s*set(?:cs)?\s+sourcepath\s*=\s*\((.*)\)\s*$", re.I)
_OSDI       = re.compile(r"^\s*osdi\s+(.+?)\s*$", re.I)
_VARIABLE   = re.compile(r"\$(?:\{(\w+)\}|(\w+))")
_WORD       = re.compile(r'"[^"]*"|\'[^\']*\'|\S+')
_COMMENT    = re.compile(r";.*$|\s\$(\s.*)?$")

# Digest and include names of each file read, by path, mtime and size
_FILES = {}

# Folder under the cache for stored files that can't be trusted
ASIDE = "aside"

# Name of a stored result, its key
_ENTRY = re.compile(r"^[0-9a-f]{64}\.json$")

# What is wrong with an entry stored before the digest
UNSIGNED = "has no digest, stored before the digest and not signed"


class CacheError(RuntimeError):
    """A key that can't be made or a cache folder that is missing"""


# ==============================================================================
# Kit defaults
# ==============================================================================

def kit_env():
    """Environment that spice.run gives ngspice"""
    try:
        return dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root()))
    except kit.KitError as error:
        raise CacheError(f"no run key without the kit: {error}") from error


def kit_spiceinit():
    try:
        return kit.spiceinit()
    except kit.KitError as error:
        raise CacheError(f"no run key without the kit: {error}") from error


@functools.lru_cache(maxsize=1)
def ngspice_version():
    """Version of the ngspice on PATH, read once a process"""
    try:
        return provenance.ngspice_version()
    except provenance.ProvenanceError as error:
        raise CacheError(f"no run key without the ngspice version: {error}") from error


# ==============================================================================
# Files read
# ==============================================================================

def _words(line):
    return [word.strip("\"'") for word in _WORD.findall(_COMMENT.sub("", line))]


def expand(word, env):
    """Word with its $NAME and ${NAME} taken from env"""
    def value(match):
        name = match.group(1) or match.group(2)
        if name not in env:
            raise CacheError(f"${name} is not set, in {word}")
        return env[name]
    return _VARIABLE.sub(value, word)


def include_names(text):
    """Names that .include, .inc and .lib FILE SECTION lines read"""
    names = []
    for line in text.splitlines():
        match = _INCLUDE.match(line)
        if not match:
            continue
        words = _words(match.group(2))

        # A .lib line with one word opens a section, it reads no file
        if match.group(1).lower() == "lib" and len(words) < 2:
            continue
        if words:
            names.append(words[0])
    return names


def _file(path):
    """Digest and include names of one file, read once a process"""
    # A file rewritten in place within one mtime tick at the same size
    # keeps its old digest; the kit's files are not written during a run
    status = path.stat()
    mark = (str(path), status.st_mtime_ns, status.st_size)
    if mark not in _FILES:
        data = path.read_bytes()
        _FILES[mark] = (hashlib.sha256(data).hexdigest(),
                        include_names(data.decode("utf-8", errors="replace")))
    return _FILES[mark]


def sourcepath(spiceinit=None, env=None):
    """Folders that the .spiceinit adds to ngspice's sourcepath"""
    spiceinit = Path(spiceinit) if spiceinit is not None else kit_spiceinit()
    env = env if env is not None else kit_env()
    folders = []
    for line in _text(spiceinit, ".spiceinit").splitlines():
        match = _SOURCEPATH.match(line)
        if not match:
            continue

        # ngspice's own entries are the run folder, searched as the run's
        # files, and its scripts folder, which holds no models
        entries = []
        for word in _words(match.group(1)):
            if word.lower() in ("$sourcepath", "${sourcepath}"):
                entries += folders
            else:
                entries.append(Path(expand(word, env)))
        folders = entries
    return folders


def osdi_files(spiceinit=None, env=None):
    """OSDI files that the .spiceinit loads, each as written and found"""
    spiceinit = Path(spiceinit) if spiceinit is not None else kit_spiceinit()
    env = env if env is not None else kit_env()
    found = []
    for line in _text(spiceinit, ".spiceinit").splitlines():
        match = _OSDI.match(line)
        if not match:
            continue
        for word in _words(match.group(1)):
            path = Path(expand(word, env))
            if not path.is_absolute():
                raise CacheError(f"OSDI file {word} of {spiceinit} is not an absolute path")
            if not path.is_file():
                raise CacheError(f"OSDI file {word} of {spiceinit} not found at {path}")
            found.append((word, path))
    return found


def _text(path, what):
    if not path.is_file():
        raise CacheError(f"{what} not found: {path}")
    return path.read_text(errors="replace")


def resolve(name, here, files, folders):
    """Files-dict name or path that ngspice reads for an include name"""
    # ngspice 45 tries the run folder, then the sourcepath, then the folder
    # of the including file (inp_pathresolve_at), so a kit file's neighbour
    # loses to a sourcepath file of the same name
    if Path(name).is_absolute():
        return Path(name) if Path(name).is_file() else None
    local = os.path.normpath(name)
    if local in files:
        return local
    for folder in folders + ([here] if here is not None else []):
        path = folder / name
        if path.is_file():
            return path
    return None


def models(deck, files, spiceinit=None, env=None):
    """Model files that the deck and its files reach, each name with its digest"""
    folders = sourcepath(spiceinit, env)
    reached, found = set(), []
    queue = [(name, None, "deck") for name in include_names(deck)]
    queue += [(name, None, own) for own in sorted(files) for name in include_names(files[own])]
    while queue:
        name, here, parent = queue.pop(0)
        target = resolve(name, here, files, folders)
        if target is None:
            raise CacheError(f"{name}, included by {parent}, not found in the run's files, "
                             f"the sourcepath or {here or 'the run folder'}")
        if target in reached:
            continue
        reached.add(target)

        # Files-dict texts stand in the key whole
        if isinstance(target, str):
            queue += [(child, None, target) for child in include_names(files[target])]
            continue
        digest, children = _file(target)
        found.append((name, digest))
        queue += [(child, target.parent, str(target)) for child in children]
    return found


# ==============================================================================
# Key and store
# ==============================================================================

def key(deck, files, required, read, spiceinit=None, env=None):
    """Hex sha256 of everything that sets one run's results"""
    spiceinit = Path(spiceinit) if spiceinit is not None else kit_spiceinit()
    env = env if env is not None else kit_env()
    content = {
        "format":    FORMAT,
        "deck":      deck,
        "files":     sorted(files.items()),
        "required":  list(required),
        "read":      list(read) if isinstance(read, tuple) else read,
        "models":    models(deck, files, spiceinit, env),
        "spiceinit": _text(spiceinit, ".spiceinit"),
        "osdi":      [(word, _file(path)[0]) for word, path in osdi_files(spiceinit, env)],
        "ngspice":   ngspice_version(),
    }
    return hashlib.sha256(json.dumps(content, sort_keys=True).encode()).hexdigest()


def path_of(folder, key):
    return Path(folder) / key[:2] / f"{key}.json"


def digest(results):
    """Hex sha256 of results in canonical JSON"""
    text = json.dumps(results, sort_keys=True, allow_nan=False)
    return hashlib.sha256(text.encode()).hexdigest()


def store(folder, key, results):
    """Results of one key with their digest, written whole or not at all"""
    # Signed as the reader will see them, a tuple read back as a list
    plain = json.loads(json.dumps(results, allow_nan=False))
    text = json.dumps({"key": key, "digest": digest(plain), "results": results},
                      allow_nan=False)
    return write_text(path_of(folder, key), text)


# ==============================================================================
# Checked reads
# ==============================================================================

def _parsed(path, key):
    """Stored entry of a path, and what is wrong with it or None"""
    try:
        stored = json.loads(path.read_text())
    except UnicodeDecodeError:
        return None, "is not JSON text"
    except json.JSONDecodeError as error:
        return None, f"is not JSON ({error})"
    if not isinstance(stored, dict):
        return None, "is not a stored result"
    if stored.get("key") != key:
        return stored, "carries another key than its name"
    if not isinstance(stored.get("results"), dict):
        return stored, "holds no results"
    try:
        made = digest(stored["results"])
    except ValueError:
        return stored, "holds a value that is not a number"
    if "digest" not in stored:
        return stored, UNSIGNED
    if stored["digest"] != made:
        return stored, "has a digest that does not match its results"
    return stored, None


def set_aside(folder, path, wrong):
    """Move a stored file under the aside folder, named on stderr"""
    # The name is taken with O_EXCL before the rename, so two readers of one
    # bad file never write over an earlier file set aside
    aside = Path(folder) / ASIDE
    aside.mkdir(parents=True, exist_ok=True)
    number = 1
    while True:
        target = aside / f"{path.name}.{number}"
        try:
            os.close(os.open(target, os.O_CREAT | os.O_EXCL | os.O_WRONLY, 0o666))
            break
        except FileExistsError:
            number += 1
    try:
        os.replace(path, target)
    except FileNotFoundError:
        target.unlink()
        print(f"cache: {path} {wrong}, already moved by another reader", file=sys.stderr,
              flush=True)
        return None
    print(f"cache: {path} {wrong}, moved to {target}", file=sys.stderr, flush=True)
    return target


def read(folder, key):
    """Stored results of one key, or None where absent or not trusted"""
    path = path_of(folder, key)
    try:
        stored, wrong = _parsed(path, key)
    except FileNotFoundError:
        return None
    if wrong is not None:
        set_aside(folder, path, wrong)
        return None
    return stored["results"]


# ==============================================================================
# Signing entries stored before the digest
# ==============================================================================

def entries(folder):
    """Each stored file of a cache folder with its entry and what is wrong"""
    folder = Path(folder)
    if not folder.is_dir():
        raise CacheError(f"no run cache at {folder}")
    for path in sorted(folder.glob("??/*.json")):
        if _ENTRY.match(path.name) and path.parent.name == path.name[:2]:
            yield (path, *_parsed(path, path.stem))


def sign(folder):
    """Add the digest to unsigned entries, counted by what was done"""
    counts = {"signed": 0, "already": 0, "aside": 0}
    for path, stored, wrong in entries(folder):
        if wrong is None:
            counts["already"] += 1
        elif wrong == UNSIGNED:
            stored["digest"] = digest(stored["results"])
            write_text(path, json.dumps(stored, allow_nan=False))
            counts["signed"] += 1
        else:
            set_aside(folder, path, wrong)
            counts["aside"] += 1
    return counts


def survey(folder):
    """Signed, unsigned and untrusted entries counted, each untrusted one named"""
    counts = {"signed": 0, "unsigned": 0, "untrusted": 0}
    for path, _, wrong in entries(folder):
        if wrong is None:
            counts["signed"] += 1
        elif wrong == UNSIGNED:
            counts["unsigned"] += 1
        else:
            print(f"cache: {path} {wrong}", file=sys.stderr, flush=True)
            counts["untrusted"] += 1
    return counts

import hashlib
import json
import math
import os
import re
import tempfile
from pathlib import Path

from .ngspice import FIELDS, Result, ngspice_binary

INCLUDE = re.compile(r"^[ \t]*\.(?:lib|include|inc)[ \t]+(?P<path>'[^']+'|\"[^\"]+\"|\S+)(?:[ \t]+(?P<section>\S+))?", re.I | re.M)
OSDI = re.compile(r"^\s*(?:pre_)?osdi\s+(?P<path>'[^']+'|\"[^\"]+\"|\S+)", re.I | re.M)
SOURCEPATH = re.compile(r"^\s*setcs\s+sourcepath\s*=\s*\((?P<folders>[^)]*)\)", re.I | re.M)
VARIABLE = re.compile(r"\$\{?(\w+)\}?")


class CacheError(Exception):
    pass


def expand(text, environment):
    def value(match):
        name = match[1]
        if name not in environment:
            raise CacheError(f"${name} is not set")
        return environment[name]
    return VARIABLE.sub(value, text)


def unquote(text):
    return text.strip("'\"")


def spiceinit_parts(text, environment):
    """Expanded .spiceinit text, its OSDI files and its source path."""
    lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    expanded = "\n".join(expand(line, environment) if not line.lstrip().lower().startswith("setcs sourcepath")
                         else line for line in lines)
    osdi = [Path(expand(unquote(match["path"]), environment)) for match in OSDI.finditer(expanded)]
    folders = []
    for match in SOURCEPATH.finditer(expanded):
        for word in match["folders"].split():
            if word != "$sourcepath":
                folders.append(Path(expand(unquote(word), environment)))
    return expanded, osdi, folders


def resolve(name, here, folders):
    path = Path(name)
    if path.is_absolute():
        return path if path.is_file() else None
    for folder in [here, *folders]:
        if (folder / path).is_file():
            return (folder / path).resolve()
    return None


def included_files(deck, folders):
    """Every file a deck pulls in with .lib and .include, at any depth, as (name as written, path) pairs."""
    seen = {}
    pending = [Path(deck).resolve()]
    while pending:
        current = pending.pop()
        for match in INCLUDE.finditer(current.read_text(errors="replace")):
            name = unquote(match["path"])
            if match.group(0).lstrip().lower().startswith(".lib") and match["section"] is None:
                continue  # the start of a section, not a reference
            found = resolve(name, current.parent, folders)
            if found is None:
                raise CacheError(f"{current}: cannot find {name} in its folder or the source path")
            if found not in seen:
                seen[found] = name
                pending.append(found)
    return sorted((name, path) for path, name in seen.items())


def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for chunk in iter(lambda: handle.read(1 << 20), b""):
            digest.update(chunk)
    return digest.hexdigest()


def cache_key(folder, deck="deck.sp", environment=None, binary=None, kit="ihp-sg13g2"):
    """SHA-256 over the deck, the expanded .spiceinit, its OSDI files, every included file and ngspice."""
    folder = Path(folder)
    environment = dict(os.environ if environment is None else environment)
    environment["PDK"] = kit
    init = folder / ".spiceinit"
    if not init.is_file():
        raise CacheError(f"{folder} has no .spiceinit")
    expanded, osdi, folders = spiceinit_parts(init.read_text(), environment)
    deck_text = (folder / deck).read_text()
    digest = hashlib.sha256()
    digest.update(b"deck\0" + deck_text.encode())
    digest.update(b"spiceinit\0" + expanded.encode())
    for path in osdi:
        if not (folder / path).is_file():
            raise CacheError(f"OSDI file {path} is missing")
        digest.update(f"osdi\0{path}\0{file_digest(folder / path)}".encode())
    # ngspice runs in the deck's folder, so an OSDI file that the deck names lies against that folder, and it counts
    # by the name given and its content, as included files do
    for match in OSDI.finditer(deck_text):
        name = unquote(match["path"])
        path = folder / name
        if not path.is_file():
            raise CacheError(f"OSDI file {name} of {folder / deck} is missing (looked for {path})")
        digest.update(f"osdi\0{name}\0{file_digest(path)}".encode())
    # Included files count by the name the deck gives them and by content, not by where the build lies, so that
    # copies of a build and folders that share a cache find each other's results.
    for name, path in included_files(folder / deck, folders):
        digest.update(f"include\0{name}\0{file_digest(path)}".encode())
    binary = Path(binary) if binary else ngspice_binary()
    digest.update(f"ngspice\0{file_digest(binary)}".encode())
    return digest.hexdigest()


def cache_of(folder, plan):
    """The cache that a run folder's plan names; a relative one lies inside the build and moves with it."""
    named = plan.get("cache")
    if not named:
        raise CacheError(f"{folder}: its plan names no cache; plan it again")
    return Path(named) if Path(named).is_absolute() else Path(os.path.normpath(Path(folder).absolute() / named))


def cache_path(cache, key):
    return Path(cache) / key[:2] / f"{key}.json"


ENTRY_FIELDS = ("cell", "corner", "digest", "format", "key", "results", "seconds", "transients")
ENTRY_FORMAT = 1  # raised whenever the fields or the reading of results change, since the key does not cover them


class CacheDamage(CacheError):
    def __init__(self, path, reason, inode=None):
        super().__init__(f"cache entry {path} is damaged ({reason})")
        self.path, self.reason, self.inode = Path(path), reason, inode


def content_digest(data):
    """SHA-256 of every field but the digest, as compact JSON with sorted keys."""
    body = {name: value for name, value in data.items() if name != "digest"}
    return hashlib.sha256(json.dumps(body, sort_keys=True, separators=(",", ":")).encode()).hexdigest()


def check_entry(data, key, expected=None):
    """Why an entry read from the cache cannot be used, or None."""
    if not isinstance(data, dict):
        return f"a JSON {type(data).__name__}, not an object"
    if "digest" not in data and "format" not in data:
        return "written by a jotchar older than the digest"
    if sorted(data) != sorted(ENTRY_FIELDS):
        missing = sorted(set(ENTRY_FIELDS) - set(data))
        extra = sorted(set(data) - set(ENTRY_FIELDS))
        return f"fields missing {missing}, unknown {extra}"
    if data["digest"] != content_digest(data):
        return "its digest does not match its content"
    if data["key"] != key:
        return f"it holds the results of key {str(data['key'])[:12]}..., not its own"
    if not isinstance(data["results"], list):
        return "results is not a list"
    for entry in data["results"]:
        if not isinstance(entry, dict) or sorted(entry) != sorted(FIELDS):
            return f"a result with fields {sorted(entry) if isinstance(entry, dict) else entry!r}, not {sorted(FIELDS)}"
        if isinstance(entry["value"], bool) or not isinstance(entry["value"], (int, float)) \
                or not math.isfinite(entry["value"]):
            return f"a result value {entry['value']!r} that is not a finite number"
    if expected is not None:
        keys = [(entry["arc"], entry["table"], entry["i1"], entry["i2"]) for entry in data["results"]]
        wanted = {tuple(one) for one in expected}
        if len(set(keys)) != len(keys) or set(keys) != wanted:
            missing, extra = sorted(wanted - set(keys)), sorted(set(keys) - wanted)
            return (f"{len(missing)} planned results missing{', for example ' + str(missing[0]) if missing else ''}, "
                    f"{len(extra)} unplanned{', for example ' + str(extra[0]) if extra else ''}, "
                    f"{len(keys) - len(set(keys))} repeated")
    return None


def load(cache, key, expected=None):
    """The entry of key, None when the cache has none, or CacheDamage when it cannot be used as it stands."""
    path = cache_path(cache, key)
    try:
        raw = path.read_bytes()
        inode = path.stat().st_ino
    except FileNotFoundError:
        return None
    try:
        data = json.loads(raw.decode())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CacheDamage(path, f"not JSON: {error}", inode) from None
    if isinstance(data, dict) and isinstance(data.get("format"), int) and data["format"] > ENTRY_FORMAT:
        raise CacheError(f"cache entry {path} has format {data['format']}, written by a newer jotchar than this one "
                         f"(format {ENTRY_FORMAT}); use that version or another cache")
    reason = check_entry(data, key, expected)
    if reason:
        raise CacheDamage(path, reason, inode)
    return data | {"results": [Result(**entry) for entry in data["results"]]}


def set_aside(damage):
    """Move a damaged entry to a name of its own that no reader takes; None when another worker did so first."""
    try:
        if damage.inode is not None and damage.path.stat().st_ino != damage.inode:
            return None
    except FileNotFoundError:
        return None
    handle, target = tempfile.mkstemp(prefix=damage.path.name + ".", suffix=".damaged", dir=damage.path.parent)
    os.close(handle)
    try:
        damage.path.replace(target)
    except FileNotFoundError:
        os.unlink(target)
        return None
    return Path(target)


def store(cache, key, session, meta):
    """Only a finished, clean session reaches here; the file appears whole or not at all."""
    path = cache_path(cache, key)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = dict(meta, key=key, format=ENTRY_FORMAT, transients=session.transients, seconds=round(session.seconds, 3),
                results=[vars(result) for result in session.results])
    data["digest"] = content_digest(data)
    handle, partial = tempfile.mkstemp(prefix=path.name + ".", suffix=".partial", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(json.dumps(data) + "\n")
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(partial, 0o644)
        os.replace(partial, path)
    except BaseException:
        Path(partial).unlink(missing_ok=True)
        raise
    return path

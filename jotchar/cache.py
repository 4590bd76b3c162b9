import hashlib
import json
import os
import re
from pathlib import Path

from .ngspice import Result, ngspice_binary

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
    for path in osdi + [Path(unquote(match["path"])) for match in OSDI.finditer(deck_text)]:
        if not path.is_file():
            raise CacheError(f"OSDI file {path} is missing")
        digest.update(f"osdi\0{path}\0{file_digest(path)}".encode())
    # Included files count by the name the deck gives them and by content, not by where the build lies, so that
    # copies of a build and folders that share a cache find each other's results.
    for name, path in included_files(folder / deck, folders):
        digest.update(f"include\0{name}\0{file_digest(path)}".encode())
    binary = Path(binary) if binary else ngspice_binary()
    digest.update(f"ngspice\0{file_digest(binary)}".encode())
    return digest.hexdigest()


def cache_path(cache, key):
    return Path(cache) / key[:2] / f"{key}.json"


def load(cache, key):
    path = cache_path(cache, key)
    if not path.is_file():
        return None
    data = json.loads(path.read_text())
    return data | {"results": [Result(**entry) for entry in data["results"]]}


def store(cache, key, session, meta):
    """Only a finished, clean session reaches here; the file appears whole or not at all."""
    path = cache_path(cache, key)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = dict(meta, key=key, transients=session.transients, seconds=round(session.seconds, 3),
                results=[vars(result) for result in session.results])
    partial = path.with_suffix(f".{os.getpid()}.partial")
    partial.write_text(json.dumps(data) + "\n")
    partial.replace(path)
    return path

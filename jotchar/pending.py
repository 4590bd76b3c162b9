import re
import sys
from pathlib import Path

# Keys of the accuracy gates: the kit median (signoff's reference check), unseen points and timed paths
ACCURACY_KEY = re.compile(r"(^|:)(reference|kit_median\w*|unseen\w*|paths?)(:|$)", re.I)
ROW = re.compile(r"^(?P<key>\S+)\s+(?P<reason>\S.*)$")


class PendingError(Exception):
    pass


def read_rows(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise PendingError(f"line {number}: a row is a key and a plain reason: {line!r}")
        rows.append((match["key"], match["reason"].strip()))
    keys = [key for key, _ in rows]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise PendingError(f"keys listed twice: {', '.join(repeated)}")
    return rows


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows if ACCURACY_KEY.search(key)]


def check(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = read_rows(path.read_text())
    gates = accuracy_rows(rows)
    if gates:
        raise PendingError("an accuracy gate stands on the pending list: " + "; ".join(key for key, _ in gates))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = check(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {len(rows)} rows, no accuracy gate among them")
    return 0


if __name__ == "__main__":
    sys.exit(main())

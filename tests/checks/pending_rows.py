"""Reads signoff/pending, where each open item is a row: a key, then its reason."""
import os


class PendingError(Exception):
    pass


def read_keys(path):
    """The set of keys of the rows in `path`; a missing file or a row with no reason fails."""
    if not os.path.isfile(path):
        raise PendingError(f"missing {path}")
    keys = set()
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split(None, 1)
            if len(fields) < 2:
                raise PendingError(f"{path}:{number}: row {fields[0]} has no reason")
            keys.add(fields[0])
    return keys


OPEN = "open in signoff/pending"


def finish(check, lines, failures, counted):
    """Prints the lines and the verdict, with how many items a row leaves open; 0 on a pass."""
    print("\n".join(lines))
    if failures:
        print(f"{check} check FAILED: {failures} {counted}")
        return 1
    still_open = sum(OPEN in line for line in lines)
    print(f"{check} check passed" + (f", {still_open} open" if still_open else ""))
    return 0

"""SPICE statements of a file, with comments dropped and continuation lines joined."""
from pathlib import Path


def statements(path, failure, what):
    """[line number, statement] pairs; `failure` is the exception raised, naming the file as `what`."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise failure(f"cannot read {what} {path}: {error}")

    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise failure(f"{path}:{number}: continuation line without a statement")
            found[-1][1] += " " + line[1:]
            continue
        found.append([number, line])
    return found

from pathlib import Path


def keys(path, prefix, error):
    """Keys of the pending list that start with prefix; a missing list raises error."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError as missing:
        raise error(f"no pending list {path}") from missing
    return {line.split()[0] for line in lines if line.startswith(prefix)}


def judge(failures, listed, error):
    """Raises error on a miss that the pending list does not hold and on a listed key under which nothing fails;
    returns a line for every listed miss."""
    missed = {key for key, _ in failures}
    problems = [f"{message} (not in signoff/pending as {key})" for key, message in failures if key not in listed]
    problems += [f"signoff/pending holds {key}, but nothing fails under it" for key in sorted(listed - missed)]
    if problems:
        raise error("; ".join(problems))
    return [f"unmet, listed as {key}: {message}" for key, message in failures]

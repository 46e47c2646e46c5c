"""gm-C gyrator ladder filters on SKY130."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def label(path):
    """A path as a report names it: relative to the working folder where it lies inside it, else as given."""
    path = Path(path)
    relative = os.path.relpath(path.resolve(), Path.cwd())
    return path.as_posix() if relative.startswith("..") else Path(relative).as_posix()


def write_report(path, text, count):
    """Writes a generated report and says how many corners it came from."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path} from {count} corners")

import json
from pathlib import Path


def write_json(data, path, indent=1):
    """Writes through a temporary file, with the first key on the opening line so that line names the
    generator."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(data, indent=indent)
    partial = path.with_suffix(".partial")
    partial.write_text("{" + text[1:].lstrip() + "\n")
    partial.replace(path)
    return path

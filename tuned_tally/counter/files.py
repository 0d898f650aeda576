"""Writing a column's text views: a temporary file beside the view, renamed
over it, so that a failed step never leaves half a file."""
from __future__ import annotations

import os
from pathlib import Path


def write_atomic(path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        tmp.write_text(text)
        tmp.replace(path)
    finally:
        if tmp.exists():
            tmp.unlink()
    return path

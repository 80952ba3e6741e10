"""Writing files so that nothing is lost: write a temporary file beside the target, then
rename it over the target (a crash leaves the old file, never half a new one; a reader
running beside the writer sees the old file or the new one, never a partial one)."""
from __future__ import annotations

import contextlib
import os
import tempfile
from collections.abc import Iterator
from pathlib import Path


@contextlib.contextmanager
def replacing(path: Path) -> Iterator[Path]:
    """A temporary path beside `path` for the caller to write; renamed over `path` when
    the block ends without an error, removed otherwise."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # a temporary name of its own (two writers of one target never share a partial file),
    # ending like the target's (KLayout picks the format from the name)
    handle, partial = tempfile.mkstemp(prefix=f".{path.name}.", suffix=f".tmp{path.suffix}", dir=path.parent)
    os.close(handle)
    try:
        yield Path(partial)
        # mkstemp makes the file private (0600): give it the target's mode, or 0644
        os.chmod(partial, path.stat().st_mode & 0o777 if path.exists() else 0o644)
        os.replace(partial, path)
    finally:
        if os.path.exists(partial):
            os.unlink(partial)


def write_text_atomic(path: Path, text: str) -> Path:
    with replacing(path) as partial:
        partial.write_text(text)
    return Path(path)

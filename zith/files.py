"""File writing that concurrent runs (test stages, ngspice workers) can share."""
import os
from pathlib import Path


def write_aside(out: Path, write) -> Path:
    """Call write(part) on a private name beside `out`, then rename it onto `out`: a reader never
    sees a half-written file."""
    out = Path(out)
    part = out.with_name(f"{out.stem}.{os.getpid()}.part{out.suffix}")
    write(part)
    os.replace(part, out)
    return out

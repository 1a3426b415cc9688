"""Zith: NCL threshold gates and dual-rail helper cells for IHP SG13G2."""


class ZithError(Exception):
    """An error of the project's own: its message is one line that names the cell, the file and the
    cause where they are known. A command-line entry point prints it and exits 2 (zith.cli)."""


class NotFound(ZithError, KeyError):
    """A name (a cell, a corner, an RC set) that the project does not know; the message lists those it
    knows."""

    def __str__(self) -> str:      # KeyError's own would quote the message
        return self.args[0]

"""How every command-line entry point ends on one of the project's own errors (zith.ZithError): one
line on stderr, `error: <message>` (a missing kit: the `nokit: …` line as it is), and exit 2. A
traceback only with ZITH_DEBUG=1. Other exceptions are bugs and keep their traceback.

    if __name__ == "__main__":
        raise SystemExit(cli.run(main))
"""
import argparse
import os
import sys

from zith import ZithError

DEBUG = "ZITH_DEBUG"


class ArgumentParser(argparse.ArgumentParser):
    """argparse's parser whose error is the one line `error: <prog>: <message>` and exit 2 (argparse
    itself prints the usage first); `-h` still prints the usage."""

    def __init__(self, *args, **kwargs):
        kwargs.setdefault("prog", command_name())
        super().__init__(*args, **kwargs)

    def error(self, message: str):
        self.exit(2, f"error: {self.prog}: {message}\n")


def command_name() -> str:
    """`python -m zith.block` for a module run with -m, else the script's name."""
    spec = getattr(sys.modules.get("__main__"), "__spec__", None)
    return f"python -m {spec.name}" if spec and spec.name else os.path.basename(sys.argv[0])


def one_line(err: BaseException) -> str:
    text = " ".join(str(err).split()) or type(err).__name__
    return text if text.startswith("nokit") else f"error: {text}"


def run(main, argv=None) -> int:
    """main(argv)'s exit code, or 2 after one line when it raises a ZithError."""
    try:
        return main(argv)
    except ZithError as err:
        if os.environ.get(DEBUG) == "1":
            raise
        print(one_line(err), file=sys.stderr, flush=True)
        return 2

"""The one verdict every sign-off wrapper returns: PASS, FAIL or UNKNOWN, with its evidence."""
from dataclasses import dataclass, field
from pathlib import Path
from typing import Optional

PASS, FAIL, UNKNOWN = "PASS", "FAIL", "UNKNOWN"
STATUSES = (PASS, FAIL, UNKNOWN)


@dataclass(frozen=True)
class Verdict:
    status: str
    tool: str
    tool_version: str
    topcell: str
    counts: dict = field(default_factory=dict)   # rule (or kind of evidence) -> count
    report: Optional[Path] = None
    detail: str = ""

    def __post_init__(self):
        if self.status not in STATUSES:
            raise ValueError(f"verdict status {self.status!r} is not one of {STATUSES}")

    @property
    def ok(self) -> bool:
        """Only PASS is ok; UNKNOWN fails the gate like FAIL."""
        return self.status == PASS

    def __str__(self) -> str:
        evidence = ", ".join(f"{k}={v}" for k, v in sorted(self.counts.items()) if v)
        text = f"{self.tool} {self.status} on {self.topcell} ({self.tool_version})"
        if evidence:
            text += f": {evidence}"
        if self.detail:
            text += f" — {self.detail}"
        if self.report:
            text += f" [{self.report}]"
        return text

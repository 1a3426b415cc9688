"""The NCL adder block/ncl_add4 in its 4-phase testbench (Icarus -gspecify, kit models + views/zith.v).

The netlist as committed must pass all 512 tokens; copies damaged here by one small text edit of it must
each fail, on the check named for them. Run folders: build/block_sim/<case>/ (one core, a second each).
"""
import re
from pathlib import Path

import pytest

from zith import block_sim, catalogue
from zith.signoff.verdict import FAIL, PASS, UNKNOWN

BLOCK = catalogue.ROOT / "block" / "ncl_add4"
NETLIST = BLOCK / "ncl_add4.v"
TESTBENCH = BLOCK / "ncl_add4_tb.v"
TOP = "ncl_add4_tb"
RUN_DIR = catalogue.BUILD / "block_sim"
CHECKS = ("value", "in_flight", "rails", "stable", "end")


def run(netlist: Path, case: str):
    return block_sim.simulate(TESTBENCH, [netlist, *block_sim.cell_models()], RUN_DIR / case, TOP,
                              subject=BLOCK.name)


def damaged(tmp_path: Path, case: str, edits: list) -> Path:
    """A copy of the netlist with each (pattern, replacement, times) applied; each must match `times`
    times, so an edit that no longer finds its line fails here rather than testing the intact block."""
    text = NETLIST.read_text()
    for pattern, replacement, times in edits:
        text, n = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        assert n == times, f"{case}: {pattern!r} matched {n} times, not {times}"
    path = tmp_path / f"{case}.v"
    path.write_text(text)
    return path


def errors_by_check(verdict) -> dict:
    return {c: verdict.counts.get(f"err_{c}", 0) for c in CHECKS}


def first_check(verdict) -> str:
    return re.match(r"first=(\w+)", verdict.detail).group(1)


# ---- the block as committed ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def intact():
    return run(NETLIST, "ncl_add4")


def dual_rail_inputs(netlist: str) -> int:
    return len(re.findall(r"^\s*input\s+\w+_d0\b", netlist, re.MULTILINE))


def register_acknowledges(netlist: str) -> set:
    """The acknowledge nets of the registers (instances named r<k>_...): one per register."""
    return set(re.findall(r"^\s*\w+\s+r\d+_\w+\s*\(.*\.B\((\w+)\)", netlist, re.MULTILINE))


def test_the_block_passes_every_token_with_the_pipeline_full_at_times(intact):
    assert intact.status == PASS, str(intact)
    netlist = NETLIST.read_text()
    assert intact.counts["tokens"] == intact.counts["expected"] == 2 ** dual_rail_inputs(netlist) == 512
    registers = len(register_acknowledges(netlist))
    assert registers == 3
    assert intact.counts["bound"] == registers // 2 + 1
    # the slow-consumer regime fills the pipeline to its bound, so the bound is met, not just respected
    assert intact.counts["max_in_flight"] == intact.counts["bound"]
    assert all(v == 0 for v in errors_by_check(intact).values())


# ---- damaged copies: each must fail, on its check ------------------------------------------------

def _swap(a: str, b: str) -> list:
    return [(rf"(r2_s1_{a} \(\.A\()s1_{a}_r1\)", rf"\1s1_{b}_r1)", 1)]


CASES = {
    # (a) the two rails of sum bit 1 swapped at register 2's inputs: s1 comes out inverted
    "s1_rails_swapped": (_swap("d0", "d1") + _swap("d1", "d0"), "value"),
    # (b) register 0's acknowledge pins tied to 1'b1 instead of ko1: a TH22 with B = 1 takes DATA and
    # never returns to NULL, so ko stays 0 after the first token and the block deadlocks
    "r0_ack_tied_high": ([(r"^(\s*zith_th22n_1 r0_\w+ \(\.A\(\w+\), \.B\()ko1\)", r"\g<1>1'b1)", 18)], "end"),
    # register 0 made transparent (B = its own A): nothing holds the producer back, tokens overrun
    "r0_transparent": ([(r"^(\s*zith_th22n_1 r0_\w+ \(\.A\((\w+)\), \.B\()ko1\)", r"\g<1>\2)", 18)], "in_flight"),
    # s0's DATA1 rail at register 2 fed by the OR of both rails: s0 = 0 comes out with both rails high
    "s0_d1_from_both_rails": ([(r"(r2_s0_d1 \(\.A\()s0_d1_r1\)", r"\1cd1_s0_v)", 1)], "rails"),
    # register 2's bit s0 made transparent (B = its own A): s0 follows register 1 and goes NULL before
    # the consumer's ki = 0 and DATA before ki = 1
    "r2_s0_transparent": ([(r"^(\s*zith_th22n_1 r2_s0_d\d \(\.A\((\w+)\), \.B\()ki\)", r"\g<1>\2)", 2)], "stable"),
}

# cases whose damage only its own check may see; the others break the handshake and upset several
ALONE = {"s1_rails_swapped", "r0_ack_tied_high", "s0_d1_from_both_rails", "r2_s0_transparent"}


def test_every_check_has_a_damaged_case():
    assert sorted(check for _, check in CASES.values()) == sorted(CHECKS)


@pytest.fixture(scope="module")
def damaged_verdict(tmp_path_factory):
    """Factory: case -> the verdict on its damaged copy, simulated once per session."""
    folder, verdicts = tmp_path_factory.mktemp("ncl_add4_damaged"), {}

    def verdict(case: str):
        if case not in verdicts:
            verdicts[case] = run(damaged(folder, case, CASES[case][0]), case)
        return verdicts[case]

    return verdict


@pytest.mark.parametrize("case", sorted(CASES))
def test_a_damaged_copy_fails_on_its_check(case, damaged_verdict):
    verdict, check = damaged_verdict(case), CASES[case][1]
    assert verdict.status == FAIL, str(verdict)
    errors = errors_by_check(verdict)
    assert errors[check] > 0 and first_check(verdict) == check, str(verdict)
    if case in ALONE:
        assert all(n == 0 for c, n in errors.items() if c != check), str(verdict)


def test_the_tied_acknowledge_deadlocks_after_the_first_token(damaged_verdict):
    verdict = damaged_verdict("r0_ack_tied_high")
    assert verdict.counts["tokens"] == 1 and "watchdog" in verdict.detail, str(verdict)


def test_the_transparent_register_overruns_the_bound(damaged_verdict):
    verdict = damaged_verdict("r0_transparent")
    assert verdict.counts["max_in_flight"] > verdict.counts["bound"], str(verdict)


# ---- the verdict is read from the summary line, not from vvp's exit code --------------------------

GOOD = (f"{TOP}: tokens=512 expected=512 errors=0 err_value=0 err_in_flight=0 err_rails=0 err_stable=0 "
        f"err_end=0 max_in_flight=2 bound=2 sim_ns=9617 first=none PASS")


@pytest.mark.parametrize("output, returncode, status", [
    (GOOD, 0, PASS),
    (GOOD, 1, UNKNOWN),                                        # PASS printed, but vvp failed
    ("", 0, UNKNOWN),                                          # nothing printed
    (GOOD + "\n" + GOOD, 0, UNKNOWN),                          # two summaries
    (GOOD.replace("errors=0", "errors=1"), 0, FAIL),           # the sum does not add up
    (GOOD.replace("err_rails=0", "err_rails=3"), 0, FAIL),     # a check failed, PASS printed anyway
    (GOOD.replace("tokens=512", "tokens=511"), 0, FAIL),       # a token short
    (GOOD.replace("max_in_flight=2", "max_in_flight=3"), 0, FAIL),
    (GOOD.replace("PASS", "FAIL"), 0, FAIL),
])
def test_the_verdict_comes_from_the_summary_line(output, returncode, status):
    assert block_sim.judge(output, returncode, TOP).status == status

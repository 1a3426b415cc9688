"""Stage nokit: without the kit, the front door and the tests stop with an error that says `nokit`."""
import os
import subprocess
import sys

import pytest

from zith import kit
from zith.catalogue import ROOT


def _env_without_kit(tmp_path, how):
    env = dict(os.environ)
    if how == "empty folder":
        env["PDK_ROOT"] = str(tmp_path / "empty_pdk_root")
        (tmp_path / "empty_pdk_root").mkdir()
    else:
        env.pop("PDK_ROOT", None)
    return env


@pytest.mark.parametrize("how", ["empty folder", "unset"])
def test_make_gds_stops_with_nokit_when_kit_missing(tmp_path, how):
    run = subprocess.run(["make", "--no-print-directory", "gds"], cwd=ROOT, env=_env_without_kit(tmp_path, how),
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "nokit" in run.stdout + run.stderr
    assert "zith.pcell.generate" not in run.stdout, "make went past the kit check"


@pytest.mark.parametrize("how", ["empty folder", "unset"])
def test_template_tests_stop_with_nokit_when_kit_missing(tmp_path, how):
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                          "tests/test_01_template.py"],
                         cwd=ROOT, env=_env_without_kit(tmp_path, how), capture_output=True, text=True)
    assert run.returncode == 1, run.stdout[-2000:]
    assert "nokit" in run.stdout


def test_kit_functions_raise_nokit_for_empty_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.version.cache_clear()
    try:
        for lookup in (kit.root, kit.version, kit.stdcell_gds, kit.drc_rules_json):
            with pytest.raises(kit.NoKit, match="^nokit"):
                lookup()
    finally:
        kit.version.cache_clear()

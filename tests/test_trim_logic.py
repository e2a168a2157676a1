# ==============================================================================
# test_trim_logic.py    trim logic wrapper around a behavioural core
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CASE    = ROOT / "tests" / "cases" / "trim_logic_smoke.sp"
IMAGE   = ROOT / "build" / "rtl" / "trim_search.vvp"
STEP    = 2.16
NAMES   = ("trim_done_ns", "trim_code", "weight_reset", "weight_trim", "weight_pins_a", "weight_pins_b")
SLIPS   = ("release_sync_without_clear", "release_sync_reset_on_clock", "settle_reset_on_clock")
FAULT   = ROOT / "tests" / "faults" / "decision_sense_inverted.patch"


def expected_code(offset_mv):
    """The search of trim_ctrl on the deck's core: a trial bit stays while the output is above zero."""
    code, trial = 16, 16
    while trial:
        if not offset_mv - STEP * (code - 15.5) > 0:
            code &= ~trial
        trial >>= 1
        code |= trial
    return code


def run_case(folder, offset_mv):
    """Runs the deck in folder at one offset and returns its printed values."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    init = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert init.is_file(), f"{init} is missing"
    assert IMAGE.is_file(), f"{IMAGE} is missing: run make rtl first"

    # Signoff fills in $ROOT and $PDK_ROOT, which plain ngspice leaves alone,
    # so the deck and the wrapper run from copies with both typed in.
    def filled(text):
        return text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", str(pdk_root))

    wrapper = folder / "trim_logic.spice"
    wrapper.write_text(filled((ROOT / "netlist" / "trim_logic.spice").read_text()))
    deck = filled(CASE.read_text()).replace("../../netlist/trim_logic.spice", str(wrapper))
    deck, count = re.subn(r"^\.param offset_mv\s*=.*$", f".param offset_mv = {offset_mv}", deck, flags=re.MULTILINE)
    assert count == 1, "the deck has no single offset_mv parameter"
    (folder / "case.sp").write_text(deck)
    shutil.copy(init, folder / ".spiceinit")

    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2"))
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-3000:]
    assert not re.search(r"error|failed", log, re.IGNORECASE), log[-3000:]
    values = {}
    for name in NAMES:
        # a meas line and the print line after it both give the value
        found = {float(word) for word in re.findall(rf"^{name}\s*=\s*(\S+)\s*$", done.stdout, re.MULTILINE)}
        assert len(found) == 1, f"{name} printed as {sorted(found)}"
        values[name] = found.pop()
    return values


@pytest.mark.parametrize("offset_mv", [7.1, -9.4])
def test_trim_logic_finds_the_code_and_hands_over_the_pins(tmp_path, offset_mv):
    values = run_case(tmp_path, offset_mv)
    assert values["trim_code"] == pytest.approx(expected_code(offset_mv), abs=0.01)

    # the trim ends on the tenth rising edge after RST_N rises at 22 ns
    assert values["trim_done_ns"] == pytest.approx(115, abs=0.5)
    assert values["weight_reset"] == pytest.approx(0, abs=0.01)
    assert values["weight_trim"] == pytest.approx(31, abs=0.01)
    assert values["weight_pins_a"] == pytest.approx(-13, abs=0.01)
    assert values["weight_pins_b"] == pytest.approx(22, abs=0.01)


def test_the_two_offsets_end_on_different_codes():
    assert (expected_code(7.1), expected_code(-9.4)) == (18, 11)


# ------------------------------------------------------------------------------
# Logic bench on patched copies
# ------------------------------------------------------------------------------

def patched_copy(folder, patch=None):
    """Copies rtl/ and the Makefile into folder and applies patch as signoff applies a fault."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                              cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return folder


def bench_figures(log):
    """failures and reset_unknowns as the bench prints them, each exactly once."""
    figures = {}
    for name in ("failures", "reset_unknowns"):
        values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
        assert len(values) == 1, f"{name} printed {len(values)} times"
        figures[name] = int(values[0])
    return figures


def run_bench(folder):
    """Builds and runs the bench with the Makefile's own logic target."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    done = subprocess.run(["make", "-s", "logic"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, (done.stdout + done.stderr)[-3000:]
    return done.stdout


def test_the_design_passes_the_logic_bench(tmp_path):
    log = run_bench(patched_copy(tmp_path))
    assert bench_figures(log) == {"failures": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("slip", SLIPS)
def test_each_reset_slip_fails_on_the_short_pulses(tmp_path, slip):
    log = run_bench(patched_copy(tmp_path, ROOT / "tests" / "cases" / f"{slip}.patch"))
    assert bench_figures(log)["failures"] > 0

    # the rest of the bench starts every trim with a reset over two clock
    # edges, so only the short-pulse runs can catch these slips
    failed = re.findall(r"^FAIL at .*$", log, re.MULTILINE)
    assert failed and all("pulse" in line for line in failed), failed[:5]


def test_the_planted_logic_fault_fails_make_logic(tmp_path):
    assert bench_figures(run_bench(patched_copy(tmp_path, FAULT)))["failures"] > 0

#!/usr/bin/env python3
# =============================================================================
# test_layout_vias.py       Via landing check of the core layout
# =============================================================================

import os
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import checks

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULT = os.path.join(ROOT, "tests", "faults", "layout_topvia2_overhang.patch")

# -----------------------------------------------------------------------------
# Copies
# -----------------------------------------------------------------------------

def build_copy(patch=None):
    """Build the layout in a copy of the sources and return (result, written)."""
    folder = tempfile.mkdtemp()
    try:
        for part in ("layout", "cells"):
            shutil.copytree(os.path.join(ROOT, part), os.path.join(folder, part))
        if patch:
            applied = subprocess.run(["patch", "-p1", "-d", folder, "-i", patch], capture_output=True, text=True)
            assert applied.returncode == 0, "patch did not apply: " + applied.stdout + applied.stderr
        result = subprocess.run([sys.executable, os.path.join(folder, "layout", "torcol_cds.py")],
                                capture_output=True, text=True)
        return result, os.path.exists(os.path.join(folder, "build", "gds", "torcol_cds.gds"))
    finally:
        shutil.rmtree(folder)

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def check_clean_layout_builds():
    result, written = build_copy()
    assert result.returncode == 0, "clean layout stopped: " + result.stderr.strip()
    assert written, "clean layout wrote no GDS"


def check_overhanging_topvia2_stops():
    result, written = build_copy(FAULT)
    assert result.returncode != 0, "planted overhang built"
    assert "topvia2 off top2 in 8 places" in result.stderr, "wrong report: " + result.stderr.strip()
    assert not written, "planted overhang wrote a GDS"


def check_missing_fault_fails():
    try:
        build_copy(FAULT + ".missing")
    except AssertionError:
        return
    raise AssertionError("a missing patch was taken as applied")


sys.exit(checks.run([
    ("clean layout builds",       check_clean_layout_builds),
    ("overhanging TopVia2 stops", check_overhanging_topvia2_stops),
    ("missing fault fails",       check_missing_fault_fails),
]))

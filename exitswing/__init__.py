"""Exit-Swing: CMOS/CML boundary cells for the IHP SG13G2 open kit."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent  # the repository
CELLS_DIR = ROOT / "cells"
BUILD_DIR = ROOT / "build"
SPEC_FILE = ROOT / "spec.toml"

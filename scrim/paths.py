"""Where the shelf's things live; a cell's own places are scrim.cells.Cell's properties."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
DOCS = ROOT / "docs"          # shelf documents: the unmet list, the reference papers

#!/usr/bin/env python3
"""Picture of the routed roatix_ctrl from the flow's 6_final.gds (run with $PYTHON_EXE)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import plot  # noqa: E402

if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py 6_final.gds OUT.png")
    plot.main(sys.argv[1], sys.argv[2], width=800)

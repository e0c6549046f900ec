#!/usr/bin/env python3
"""Post script of fbb and function: vb against its tap as a share of the local tap step."""

import sys
from pathlib import Path

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itaki.vb_tap import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Saturation margins of the OTAs' pair, tail, CMFB tail and folding devices at codes 0, 8 and 15."""

import sys
from pathlib import Path

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itaki.saturation import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())

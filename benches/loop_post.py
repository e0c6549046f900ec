"""Post script of cmfb_loop: CM phase margin at filter nodes 1 and 2."""

import sys
from pathlib import Path

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itaki import loop  # noqa: E402

sys.exit(loop.main())

"""Post script of filter_hd3: HD3 and output swing from hd3.dat."""

import sys
from pathlib import Path

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itaki import hd3  # noqa: E402

sys.exit(hd3.main())

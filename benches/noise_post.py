"""Post script of filter_noise: input-referred noise and its split from noise.dat."""

import sys
from pathlib import Path

# signoff runs this file by path from the project root, which leaves the package off sys.path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itaki import noise  # noqa: E402

sys.exit(noise.main())

#!/usr/bin/env python3
# AC gain and match

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import ac, post  # noqa: E402

if __name__ == "__main__":
    sys.exit(post.run(ac.from_directory))

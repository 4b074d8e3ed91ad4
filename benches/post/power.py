#!/usr/bin/env python3
# Supply power

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import power, post  # noqa: E402

if __name__ == "__main__":
    sys.exit(post.run(power.from_directory))

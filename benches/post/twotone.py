#!/usr/bin/env python3
# Two-tone intercept

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import twotone, post  # noqa: E402

if __name__ == "__main__":
    sys.exit(post.run(twotone.from_directory))

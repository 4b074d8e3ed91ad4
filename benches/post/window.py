#!/usr/bin/env python3
# Servo window sweep

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import post, window  # noqa: E402

if __name__ == "__main__":
    sys.exit(post.run(window.from_directory, servo_option=False))

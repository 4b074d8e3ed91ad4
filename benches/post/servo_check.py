#!/usr/bin/env python3
# Servo operating point check

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import post, servo  # noqa: E402


def check(directory):
    return servo.check(directory)


if __name__ == "__main__":
    sys.exit(post.run(check, servo_option=False))

# Post script entry point

import sys

from measure import ac, compression, contributors, drains, function, loop, noise, post, power, servo, settling, stability, twotone, window

# Each command: the figures of one bench, and whether it takes --servo
COMMANDS = {
    "ac": (ac.from_directory, True),
    "compression": (compression.from_directory, True),
    "contributors": (contributors.from_directory, True),
    "drains": (drains.from_directory, True),
    "function": (function.from_directory, False),
    "loop": (loop.from_directory, True),
    "mirror_loop": (loop.with_gain_margin, True),
    "noise": (noise.from_directory, True),
    "power": (power.from_directory, False),
    "servo": (servo.check, False),
    "settling": (settling.from_directory, False),
    "stability": (stability.from_directory, True),
    "twotone": (twotone.from_directory, True),
    "window": (window.from_directory, False),
}


def main(argv):
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: python3 -m measure {{{','.join(COMMANDS)}}} [--servo]", file=sys.stderr)
        return 2
    compute, servo_option = COMMANDS[argv[0]]
    return post.run(compute, argv[1:], servo_option=servo_option, prog=f"measure {argv[0]}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# Post script runner

import argparse
import sys
from pathlib import Path

from measure import servo
from measure.common import MeasureError, finite, note_processor_time, signoff_dir
from measure.runlog import check_log


def run(compute, argv=None, servo_option=True, prog=None):
    """Print the figures of compute(SIGNOFF_DIR) as 'name = value' and return the exit code.

    Nothing is printed on stdout unless every figure is good. With --servo the servo
    check runs first and its figures are printed as well.
    """
    script = prog or Path(sys.argv[0]).stem
    parser = argparse.ArgumentParser(prog=script)
    if servo_option:
        parser.add_argument("--servo", action="store_true", help="check the servo operating point first")
    arguments = parser.parse_args(argv)

    try:
        directory = signoff_dir()
        figures = {}
        if servo_option and arguments.servo:
            figures.update(servo.check(directory))
        else:
            check_log(directory)
        figures.update(compute(directory))
        lines = [f"{name} = {finite(name, value):.6g}" for name, value in figures.items()]
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    finally:
        note_processor_time("measure")

    for line in lines:
        print(line)
    return 0

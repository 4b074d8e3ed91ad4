# Operating point log checks

from pathlib import Path

from measure.common import MeasureError

# Messages of ngspice 45, taken from runs whose operating point was made to fail.
# When every stepping method fails, ngspice runs a transient instead and goes on with
# its end state as the operating point, which need not be a DC solution at all.
FALLBACK = (
    "Transient op started",
    "Transient op finished successfully",
    "Transient op failed",
    "The operating point could not be simulated successfully",
)


def operating_point_faults(text):
    """Return the log lines that show a transient or failed operating point.

    A stepping method that fails before another one converges still ends on a DC
    solution, so its warning is not a fault.
    """
    return [line.strip() for line in text.splitlines() if any(message in line for message in FALLBACK)]


def check_log(directory):
    path = Path(directory) / "run.log"
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError("run.log is missing") from None
    if not text.strip():
        raise MeasureError("run.log is empty")
    faults = operating_point_faults(text)
    if faults:
        raise MeasureError("operating point not trustworthy: " + "; ".join(dict.fromkeys(faults)))

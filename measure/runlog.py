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
STEPPING = (
    "Dynamic gmin stepping failed",
    "True gmin stepping failed",
    "spice3 gmin stepping failed",
    "source stepping failed",
)


def operating_point_faults(text, stepping=True):
    """Return the log lines that show a transient or failed operating point.

    With stepping true, a failed gmin or source stepping counts as well, even where a
    later method converged.
    """
    messages = FALLBACK + (STEPPING if stepping else ())
    return [line.strip() for line in text.splitlines() if any(message in line for message in messages)]


def check_log(directory, stepping=True):
    path = Path(directory) / "run.log"
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError("run.log is missing") from None
    if not text.strip():
        raise MeasureError("run.log is empty")
    faults = operating_point_faults(text, stepping)
    if faults:
        raise MeasureError("operating point not trustworthy: " + "; ".join(dict.fromkeys(faults)))

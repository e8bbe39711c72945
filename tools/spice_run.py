import math
import os
import re
import subprocess
from pathlib import Path

FATAL = re.compile(r"(?im)^.*(error|simulation\(s\) aborted|timestep too small|unable to open|doAnalyses).*$")


def run_ngspice(folder, name, deck, bench):
    """Run a deck in its own folder on one thread and return its log; a failed run or operating point stops the bench."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT, cwd=folder,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = log.read_text(errors="replace")
    fatal = FATAL.search(text)
    if done.returncode != 0 or fatal and not re.search(r"(?i)no error", fatal[0]):
        raise SystemExit(f"{bench}: ngspice run {name} failed: {fatal[0].strip() if fatal else 'exit ' + str(done.returncode)}; see {log}")
    if not operating_point_converged(text):
        raise SystemExit(f"{bench}: ngspice run {name} started from an operating point that did not converge; see {log}")
    return text


def operating_point_converged(text):
    """False when the last stepping method that ngspice tried for an operating point gave up.

    After dynamic gmin, true gmin and source stepping have all failed, ngspice takes the end of a short
    transient from zero as the operating point and goes on with no error. That state is not settled (the
    offset loop's integrator is far from its operating point), so it counts as a failure here.
    """
    last = None
    for line in text.splitlines():
        if re.search(r"(?i)stepping failed", line):
            last = "failed"
        elif re.search(r"(?i)stepping completed", line):
            last = "completed"
    return last != "failed"


def read_operating_point(path, bench):
    """Every variable of an ngspice ASCII raw file of one operating point, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"{bench}: cannot read {path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [line.split()[1] for line in lines[names_at:names_at + count]]
        values = [float(line.split()[-1]) for line in lines[values_at:values_at + count]]
    except (StopIteration, ValueError, IndexError):
        raise SystemExit(f"{bench}: {path} is not an ngspice ASCII raw file") from None
    if len(names) != count or len(values) != count or not all(map(math.isfinite, values)):
        raise SystemExit(f"{bench}: {path} holds {len(values)} values for {count} variables")
    return dict(zip(names, values))

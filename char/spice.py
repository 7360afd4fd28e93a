import os
import re
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# the limits file's corners; res and cap follow the process
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 25.0, "res": "typ", "cap": "typ",
           "lib": "ectel_typ_1p20V_25C"},
    "ss": {"process": "ss", "vdd": 1.08, "temp": 125.0, "res": "wcs", "cap": "wcs",
           "lib": "ectel_slow_1p08V_125C"},
}

# fast NMOS and slow PMOS at the tt and at the ss supply and temperature, which decide the
# fight of a footless stack against its precharge PMOS; no Liberty file is written for them
FIGHT_CORNERS = {
    "fs_tt": {"process": "fs", "vdd": 1.2, "temp": 25.0, "res": "typ", "cap": "typ"},
    "fs_ss": {"process": "fs", "vdd": 1.08, "temp": 125.0, "res": "wcs", "cap": "wcs"},
}

# ngspice picks its own step below this
MAX_STEP = 5e-12

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


class SimulationError(RuntimeError):
    pass


def kit():
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech/ngspice"
    if not path.is_dir():
        raise SimulationError(f"{path} not found")
    return path


def condition(corner):
    """Models, supply and temperature of a corner of either table."""
    c = CORNERS.get(corner) or FIGHT_CORNERS.get(corner)
    if c is None:
        raise ValueError(f"unknown corner {corner!r}")
    return c


def header(corner, title):
    """Title line, corner models and temperature of a deck."""
    c = condition(corner)
    models = kit() / "models"
    return "\n".join([
        f"* {title}",
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {models}/cornerRES.lib res_{c['res']}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17",
    ])


def pwl(points, digits=6):
    """A PWL source body from (time, value) pairs in ascending time, times to the
    given digits after the point."""
    times = [t for t, _ in points]
    if any(b < a for a, b in zip(times, times[1:])):
        raise ValueError("PWL times must not decrease")
    body = " ".join(f"{t:.{digits}e} {v:.6g}" for t, v in points)
    return f"pwl({body})"


def run(folder, deck):
    """Run one deck in its own folder on one thread; return the log text."""
    return run_timed(folder, deck)[0]


def run_timed(folder, deck):
    """run(), also returning the processor seconds that ngspice took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=kit() / "osdi"))
    (folder / "deck.sp").write_text(deck)
    # the child is reaped with wait4 for its own processor time, so its output goes to a file
    with open(folder / "ngspice.log", "w") as out:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "ngspice.log").read_text()
    if process.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited {process.returncode}: {tail(log)}")
    # a warning can mean a dropped deck line, so none is accepted
    echoed = re.compile(r"^\s*Circuit:")
    problem = re.search(r"(?im)^.*(timestep too small|singular matrix|no convergence|"
                        r"error|warning|simulation\(s\) aborted).*$",
                        "\n".join(line for line in log.splitlines() if not echoed.match(line)))
    if problem:
        raise SimulationError(f"{folder}: {problem.group(0).strip()}")
    return log, usage.ru_utime + usage.ru_stime


def tail(text, lines=5):
    return " | ".join(text.strip().splitlines()[-lines:])


def read_wrdata(path, names, until):
    """Columns of a wr_singlescale wrdata file, as a dict of lists.

    The run must have reached `until` seconds, so a transient that stopped
    early is an error and never a short result."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no result written")
    columns = {name: [] for name in ["time", *names]}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(columns):
            raise SimulationError(f"{path}:{number}: {len(words)} columns, "
                                  f"expected {len(columns)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if any(v != v or v in (float("inf"), float("-inf")) for v in values):
            raise SimulationError(f"{path}:{number}: not a number")
        for name, v in zip(columns, values):
            columns[name].append(v)
    time = columns["time"]
    if len(time) < 2:
        raise SimulationError(f"{path}: no samples")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise SimulationError(f"{path}: time does not increase")
    if time[-1] < until * (1 - 1e-9):
        raise SimulationError(f"{path}: ends at {time[-1]:.4g} s, before {until:.4g} s")
    return columns

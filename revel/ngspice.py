"""Running ngspice in batch mode and reading what it reports about a run."""
import os
import pathlib
import re
import subprocess

SPICEINIT = "set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n"
STATISTICS = {
    "accepted_points": r"Accepted timepoints\s*=\s*(\d+)",
    "newton_iterations": r"Transient iterations\s*=\s*(\d+)",
    "cpu_s": r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)",
}
FATAL = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation interrupted"
                   r"|could not find|unknown subckt|unable to find definition")
# What ngspice prints each time a stop condition pauses a transient. Only the words are removed,
# because its progress output can put a real error on the same line.
PAUSE_WORDS = re.compile(r"(?i)simulation interrupted")


class SimulationError(RuntimeError):
    """ngspice did not finish the run it was given."""


def run(deck, folder, name="run", timeout_s=None, paused=False):
    """Run one deck in folder with a single thread and return its log text.

    A non-zero exit, an error line or a missing 'run completed' marker raises
    SimulationError, because ngspice can abort a transient and still exit 0. With paused, what a
    stop condition prints is set aside before the log is searched for errors.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log_path.open("w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment, timeout=timeout_s)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}; see {log_path}")
    fatal = FATAL.search(PAUSE_WORDS.sub("", text) if paused else text)
    if fatal:
        raise SimulationError(f"ngspice reported '{fatal.group(0).strip()}'; see {log_path}")
    if "run completed" not in text:
        raise SimulationError(f"ngspice did not report 'run completed'; see {log_path}")
    return text


def statistics(log_text):
    """Accepted time points, Newton iterations and CPU seconds from 'rusage all'."""
    figures = {}
    for key, pattern in STATISTICS.items():
        found = re.findall(pattern, log_text)
        if not found:
            raise SimulationError(f"log has no {key} (rusage all missing?)")
        figures[key] = float(found[-1])
    return figures

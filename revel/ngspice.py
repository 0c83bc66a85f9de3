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


def read_raw(path):
    """Vectors of an ASCII raw file (set filetype=ascii, write), summed where a name repeats.

    ngspice's noise plot names some device sources twice, so repeated names are added. A
    missing file, a short table or a value that is not a number raises SimulationError.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path}: not an ASCII raw file") from None
    complex_values = any(line.startswith("Flags:") and "complex" in line for line in lines)
    names = [lines[start + k].split()[1].lower() for k in range(count)]
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        numbers.append(words[-1])
    if len(numbers) != count * points:
        raise SimulationError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    try:
        if complex_values:
            table = [complex(*map(float, word.split(","))) for word in numbers]
        else:
            table = [float(word) for word in numbers]
    except ValueError:
        raise SimulationError(f"{path}: a value that is not a number") from None
    import numpy as np

    table = np.array(table).reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        vectors[name] = vectors.get(name, 0) + table[:, index]
    return vectors

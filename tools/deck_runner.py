# ------------------------------------------------------------------------------
# deck_runner.py    ngspice runs of deck templates for command benches
# ------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
NGSPICE_TIMEOUT_S = 1200


def note(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set")
        values[name] = Path(value).resolve()
    if not values["SIGNOFF_DIR"].is_dir():
        raise MeasureError(f"run folder {values['SIGNOFF_DIR']} does not exist")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[name].is_file():
            raise MeasureError(f"{name} file {values[name]} does not exist")
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if seed and not seed.isdigit():
        raise MeasureError(f"SIGNOFF_SEED {seed!r} is not a whole number")
    values["seed"] = int(seed) if seed else 0
    values["corner"] = os.environ.get("SIGNOFF_CORNER", "unnamed")
    values["times"] = {}
    return values


# ------------------------------------------------------------------------------
# Templates and logs
# ------------------------------------------------------------------------------

def render(template, fields):
    """Fill every @NAME@ field of a deck template; each must be used and none left."""
    text = template
    for name, value in fields.items():
        marker = f"@{name}@"
        if marker not in text:
            raise MeasureError(f"template has no field {marker}")
        text = text.replace(marker, str(value))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise MeasureError(f"template fields not filled: {', '.join(left)}")
    return text


def check_log(out, err, name):
    """ngspice must report no error and must finish its control block."""
    errors = [line.strip() for line in (out + "\n" + err).splitlines()
              if re.match(r"\s*(Error|ERROR)\b", line)]
    if errors:
        raise MeasureError(f"{name}: ngspice reported: {errors[0]}")
    if not re.search(rf"^{re.escape(name)} finished\s*$", out, re.MULTILINE):
        raise MeasureError(f"{name}: the control block did not finish")


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_deck(env, name, fields, folder, template=None):
    """Run FOLDER/NAME.sp, or the template given, filled in, from the project root.

    The deck and its log stay in the run folder. The wall and processor
    seconds of the run go to env["times"][name].
    """
    run_folder = env["SIGNOFF_DIR"]
    fields = dict(fields, HEADER=env["SIGNOFF_HEADER"], NETLIST=env["SIGNOFF_NETLIST"])
    if template is None:
        template = (Path(folder) / f"{name}.sp").read_text()
    deck = run_folder / f"{name}.sp"
    deck.write_text(render(template, fields))
    log = run_folder / f"{name}.log"
    errors = run_folder / f"{name}.err"
    start = time.time()
    start_cpu = child_seconds()

    # The project's .spiceinit is read from the working directory, and the
    # levels above the cells include their children by paths from the root.
    with log.open("w") as out, errors.open("w") as err:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, stdout=out, stderr=err,
                                    timeout=NGSPICE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exit status {result.returncode}, see {log}")
    check_log(text, errors.read_text(errors="replace"), name)

    wall = time.time() - start
    cpu = child_seconds() - start_cpu
    env.setdefault("times", {})[name] = (wall, cpu)
    note(f"{name} took {wall:.0f} s, {cpu:.0f} s of processor time")
    return text

"""ngspice runs for command benches, decks written beside the sign-off tool's header and cell netlist, and
runs of the project's Icarus images."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from adc_codes import MeasurementError

FATAL = re.compile(r"(?mi)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"could not find a valid modelname|unable to open")


STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


class Setting:
    """What signoff hands a command bench, from the environment."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise MeasurementError(f"{missing} is not set: run this through signoff") from None
        self.root = Path(__file__).resolve().parent.parent

    def deck(self, name, body):
        """Write a deck that reads the corner's header and the cells, and return its path."""
        path = self.folder / f"{name}.sp"
        path.write_text(f"* {name} at {self.corner}\n.include {self.header}\n.include {self.netlist}\n"
                        f".include {STANDARD_CELLS}\n{body}\n.end\n")
        return path

    def logic_model(self):
        """ngspice lowers the case of sim_args paths, so the Icarus image is linked here under a plain name."""
        image = self.root / "build" / "cosim" / "shortcycle_cosim.vvp"
        if not image.exists():
            raise MeasurementError(f"{image} is missing: run make cosim")
        link = self.folder / "logic.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(image)
        return "./logic.vvp"


MODEL_IMAGE = "build/model/tb_model.vvp"
PROCEDURE_IMAGE = "build/trim/tb_trim_model.vvp"


def vvp(root, image, folder, log_name, *plusargs):
    """Run one of the project's Icarus images in folder and return its log. A missing image, a failed run
    or a log that does not end with the conversion count raises."""
    path = root / image
    if not path.exists():
        raise MeasurementError(f"{path} is missing: run make build")
    log = folder / log_name
    with open(log, "w") as out:
        done = subprocess.run(["vvp", "-n", str(path), *plusargs], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    lines = text.rstrip().splitlines()
    if done.returncode != 0 or not lines or not lines[-1].startswith("conversions = "):
        raise MeasurementError(f"{image} did not complete: {lines[-1] if lines else 'no output'}")
    return text


STOPPED = re.compile(r"(?i)timestep too small")
# Second and third tries for a deck that stops with a timestep too small. Such a stop comes at a phase edge
# and changes place with the tolerances, not always for the better: one settle deck at ss_hot stopped at
# reltol 5e-4 and ran at 4e-4 and 3e-4 in the same CPU time (design notes, timestep too small). The last try
# is the sign-off's own tolerances with ngspice's default solver, which has not stopped a stage deck.
FALLBACK_OPTIONS = (".option reltol=3e-4 abstol=1e-10 klu", ".option reltol=1e-4 abstol=1e-12 sparse")


def with_fallback(text, options):
    """The deck with options after every other option line, so that they override them."""
    lines = text.splitlines()
    if ".control" not in lines:
        raise MeasurementError("a deck without a .control section cannot be rerun")
    at = lines.index(".control")
    return "\n".join(lines[:at] + [options] + lines[at:]) + "\n"


def _ngspice(deck):
    """ngspice's notes on stderr can land inside a printed line when both streams share a file
    ("cs_13 = 1.0207Note: Starting dynamic gmin stepping"), so the streams are kept apart and stderr is
    appended after stdout."""
    log, errors = deck.with_suffix(".log"), deck.with_suffix(".err")
    with open(log, "w") as out, open(errors, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=err)
    text = log.read_text(errors="replace") + errors.read_text(errors="replace")
    log.write_text(text)
    return done.returncode, text


def _checked(deck, code, text):
    """(stopped, text): stopped when the deck ended with a timestep too small; any other failure raises."""
    if code == 0 and not FATAL.search(text):
        return False, text
    if STOPPED.search(text):
        return True, text
    bad = FATAL.search(text)
    raise MeasurementError(f"ngspice failed on {deck.name}: {bad[0].strip() if bad else f'exit {code}'}")


# signoff already runs as many benches at once as the machine has cores. Eight copies of one 6 us
# whole-converter deck at once on the 8 cores took 82 s of CPU each, against 72 s for one copy beside at
# most two other processes, and sixteen at once took 94 s each, so a command bench runs its decks one after
# another unless told otherwise.
WORKERS = 1


def attempt(deck):
    """(stopped, log) of one run of the deck: stopped when it ended with a timestep too small; any other
    failure raises."""
    return _checked(deck, *_ngspice(deck))


def retry_deck(deck, number, options):
    """The deck's copy for fallback try `number`, with the options of that try."""
    retry = deck.with_name(f"{deck.stem}_fallback{number}.sp")
    retry.write_text(with_fallback(deck.read_text(), options))
    return retry


def fallback(deck):
    """The log of a deck that stopped with a timestep too small, rerun with each of FALLBACK_OPTIONS in
    turn until it runs."""
    for number, options in enumerate(FALLBACK_OPTIONS, 1):
        retry = retry_deck(deck, number, options)
        print(f"{deck.name} stopped with a timestep too small; rerun {retry.name} with {options}", flush=True)
        stopped, text = attempt(retry)
        if not stopped:
            return text
    raise MeasurementError(f"ngspice stopped with a timestep too small on {deck.name} at every tolerance")


def run(decks, workers=WORKERS, together=False):
    """Run the decks, at most `workers` at a time, and return their logs in order. A deck that stops with a
    timestep too small is rerun with each of FALLBACK_OPTIONS in turn until it runs, and says so; any other
    failure, or a stop at the last options, raises. With together, the decks make one figure between them,
    so when one stops all of them are rerun with the same options, and the figure never mixes two
    tolerances."""

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(decks, pool.map(attempt, decks)))
        for number, options in enumerate(FALLBACK_OPTIONS, 1):
            stopped = [deck for deck in decks if results[deck][0]]
            if not stopped:
                break
            rerun = decks if together else stopped
            print(f"{', '.join(deck.name for deck in stopped)} stopped with a timestep too small; "
                  f"rerun {', '.join(deck.name for deck in rerun)} with {options}", flush=True)
            retries = [retry_deck(deck, number, options) for deck in rerun]
            results.update(zip(rerun, pool.map(attempt, retries)))
    if stopped := [deck.name for deck in decks if results[deck][0]]:
        raise MeasurementError(f"ngspice stopped with a timestep too small on {', '.join(stopped)} at every tolerance")
    return [results[deck][1] for deck in decks]

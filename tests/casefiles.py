import shutil
import subprocess
from pathlib import Path

DECKS = Path(__file__).resolve().parent / "cases"
CASES = Path(__file__).resolve().parents[1] / "build" / "test-cases"


def generate():
    """Runs every deck of tests/cases into build/test-cases and returns that folder.

    The raw files are waveforms, so they are made here for each test session rather than kept.
    The folder is emptied first because some decks append to their raw files.
    """
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH, so the raw test cases cannot be made")
    shutil.rmtree(CASES, ignore_errors=True)
    CASES.mkdir(parents=True)
    for deck in sorted(DECKS.glob("*.cir")):
        shutil.copy(deck, CASES / deck.name)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=CASES, capture_output=True,
                                text=True, timeout=300)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed on {deck.name}:\n{result.stdout}{result.stderr}")
    return CASES

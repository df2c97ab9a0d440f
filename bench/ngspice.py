import re
import subprocess
import tempfile
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


class SpiceError(Exception):
    pass


def run(text, needed=()):
    """Runs one deck in batch mode in a folder of its own and returns the figures it prints as
    name = value, by lower-case name; a failed run or a needed figure missing is an error."""
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "deck.spice"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                              stdin=subprocess.DEVNULL)
    values = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    missing = [name for name in needed if name not in values]
    if done.returncode or missing:
        raise SpiceError(f"ngspice gave no {', '.join(missing) or 'clean exit'}\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return values

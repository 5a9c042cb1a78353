# Shared pieces of the command benches

import os
import re
import subprocess
import sys
from pathlib import Path


class CommandError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CommandError(f"{name} is not set; run this bench through signoff")
    return value


# Use the sign-off's ngspice settings, since hsa changes how the kit's models are read
def write_spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


# Run a deck in its own folder and fail on a non-zero exit or any error line
def run_ngspice(deck, log_name):
    deck = Path(deck)
    write_spiceinit(deck.parent)
    progress(f"running ngspice on {deck}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (deck.parent / log_name).write_text(log)
    if done.returncode != 0:
        raise CommandError(f"{deck}: ngspice exited with {done.returncode} (log in {deck.parent / log_name})")
    if re.search(r"^\s*error", log, flags=re.IGNORECASE | re.MULTILINE):
        raise CommandError(f"{deck}: ngspice reported an error (log in {deck.parent / log_name})")
    return done.stdout

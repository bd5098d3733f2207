"""Deck templates filled and run through ngspice for the command benches, with the CPU of each run."""

import os
import re
import resource
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class DeckRunner:
    """Fills @NAME@ fields of the templates in decks, runs each deck in folder and reads its figures.

    A log that holds any of markers (compared without case) fails the run, as does a non-zero
    exit; parse(text, expected) reads the figures and raises on what it cannot read.
    """

    def __init__(self, folder, decks, fill, markers, parse):
        self.folder = Path(folder)
        self.decks = Path(decks)
        self.fill = dict(fill)
        self.markers = tuple(markers)
        self.parse = parse
        self.cpu = {}

    def deck(self, template, name, **parts):
        text = (self.decks / template).read_text()
        for key, value in {**self.fill, **parts}.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z_]+@", text)
        if left:
            raise BenchError(f"{template} has unfilled {left}")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def ngspice(self, deck, expected):
        log = deck.with_suffix(".log")
        before = cpu_seconds()
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=environment).returncode
        self.cpu[deck.stem] = cpu_seconds() - before
        text = log.read_text(errors="replace")
        if status != 0:
            raise BenchError(f"ngspice failed on {deck.name} (exit {status}), see {log}")
        for marker in self.markers:
            if marker.lower() in text.lower():
                raise BenchError(f"{deck.name}: '{marker}' in {log}")
        return self.parse(text, expected)

# ---------------------------------------------------------------------------
#  spicerun.py    ngspice runs in their own folders, one thread each
# ---------------------------------------------------------------------------

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS   = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
ROOT     = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CELLS    = ("stscl_buf", "stscl_bias", "stscl_dly4")


class RunError(Exception):
    pass


# netlist text
def schematic_text(replace=None):
    text = []
    for cell in CELLS:
        path = os.path.join(ROOT, "cells", f"{cell}.cdl")
        if not os.path.isfile(path):
            raise RunError(f"no schematic {path}")
        text.append(open(path).read())
    text = "\n".join(text)
    for old, new in (replace or {}).items():
        if old not in text:
            raise RunError(f"schematic has no {old!r} to replace")
        text = text.replace(old, new)
    return text


# A cell's elements laid out at the top level, its ports renamed: the CDL
# schematic's by default, or those of another netlist of the cell (an
# extracted one, with capacitors and device parameters).
def top_level(cell, ports, path=None):
    kind = "netlist" if path else "schematic"
    path = path or os.path.join(ROOT, "cells", f"{cell}.cdl")
    if not os.path.isfile(path):
        raise RunError(f"no {kind} {path}")
    body, inside, names = [], False, None
    for line in open(path):
        words = line.split()
        if [word.lower() for word in words[:2]] == [".subckt", cell]:
            inside, names = True, words[2:]
        elif inside and words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "XxCcRr":
            body.append(words)
    if names is None:
        raise RunError(f"{path} has no subcircuit {cell}")
    if sorted(ports) != sorted(names):
        raise RunError(f"{cell} has ports {' '.join(names)}, not {' '.join(sorted(ports))}")
    return "\n".join(" ".join([words[0]] + [ports.get(word, word) for word in words[1:]])
                     for words in body)


# one run: a deck in its own folder
def run_deck(folder, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(os.path.join(folder, "ngspice.out"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=environment)
    text = open(os.path.join(folder, "ngspice.out")).read()
    if done.returncode != 0 or "Error:" in text or "simulation(s) aborted" in text:
        raise RunError(f"ngspice failed in {folder}; see ngspice.out")
    return folder


# An ngspice process in pipe mode that keeps its circuit between commands,
# so that a search loads the models once. Each batch of commands ends with
# an echo of a marker, and its output is read up to that line. A deck line
# that ngspice ignores only draws a warning, so it fails here.
class Session:
    FAILURES = ("Error", "error:", "simulation(s) aborted", "Timestep too small", "ignored")

    def __init__(self, folder, deck):
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(deck)
        self.folder, self.count = folder, 0
        self.log = open(os.path.join(folder, "session.out"), "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        try:
            self.command([])
        except RunError:
            self.close()
            raise

    def command(self, lines):
        self.count += 1
        marker = f"@@done{self.count}"
        try:
            self.process.stdin.write("".join(line + "\n" for line in lines + [f"echo {marker}"]))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise RunError(f"ngspice in {self.folder} has ended; see session.out")
        out = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(out))
                self.log.flush()
                raise RunError(f"ngspice in {self.folder} ended before {marker}; see session.out")
            if line.strip() == marker:
                break
            out.append(line)
        self.log.write("".join(out))
        self.log.flush()
        failed = [line.strip() for line in out if any(word in line for word in self.FAILURES)]
        if failed:
            raise RunError(f"ngspice in {self.folder}: {failed[0]}")
        return "".join(out)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def run_all(jobs, workers):
    if workers < 1:
        raise RunError("at least one worker is needed")
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda job: run_deck(*job), jobs))


def default_workers():
    return max(1, min(4, (os.cpu_count() or 2) // 2))

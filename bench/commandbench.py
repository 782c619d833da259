"""ngspice runs for the command benches, in the run folder that signoff gives them."""

import os
import re
import subprocess
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def setup():
    """(folder, header, netlist) from signoff, with the folder's .spiceinit written.

    The compiled Verilog-A models that the configuration names are loaded by signoff's own start-up
    file, so its osdi lines are carried into the folder's.
    """
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    models = []
    userinit = os.environ.get("SPICE_USERINIT_DIR")
    if userinit and (Path(userinit) / ".spiceinit").is_file():
        models = [line for line in (Path(userinit) / ".spiceinit").read_text().splitlines()
                  if line.startswith("osdi ")]
    (folder / ".spiceinit").write_text(SPICEINIT + "".join(line + "\n" for line in models))
    return folder, header, netlist


def simulate(folder, name, text, errors_allowed=False):
    """Run one deck in the run folder and return its output.

    errors_allowed leaves it to the caller to judge a log in which some analyses failed.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if not errors_allowed and (run.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE)):
        raise BenchError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    return log

# ============================================================================
# spice.py : decks for command benches under signoff
# ============================================================================

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


class SimulationError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def compose(deck, params=None):
    """Title line, corner header, cells, parameters, then the deck's body."""
    lines = pathlib.Path(deck).read_text().splitlines()
    header = pathlib.Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    extra = "".join(f".param {name}={value!r}\n" for name, value in (params or {}).items())
    return f"{lines[0]}\n{header}\n.include {netlist}\n{extra}{body}\n"


def run(deck, name, params=None):
    """Run a composed deck in $SIGNOFF_DIR and return ngspice's output.

    Any ngspice error, a non-zero exit or a missing end of run raises.
    """
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, params))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    bad = [line for line in output.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line]
    if result.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: {reason}")
    return output

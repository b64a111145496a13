# ============================================================================
# bench.py: decks and runs for the command benches
# ============================================================================

import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    """A simulation or a figure that a command bench needs and did not get."""


INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


def inline(lines):
    """Lines with every project include written out, $ROOT filled in at every level.

    ngspice reads an included file as it is, so a $ROOT inside it (the
    modulator's co-simulation path) would stay unfilled.
    """
    result = []
    for line in lines:
        found = INCLUDE.match(line)
        if found:
            result += inline((ROOT / found.group(1)).read_text().splitlines())
        else:
            result.append(line.replace("$ROOT", str(ROOT)))
    return result


def deck(path, header, netlist, params=()):
    """A bench deck with the sign-off header and netlist, and parameter lines replaced."""
    lines = Path(path).read_text().splitlines()
    body = inline(lines[1:])
    for name, value in params:
        pattern = re.compile(rf"^\.param\s+{name}\s*=")
        hits = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise BenchError(f"{path} has {len(hits)} '.param {name}' lines, not one")
        body[hits[0]] = f".param {name} = {value}"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(name, text, folder, may_fail=()):
    """Run one deck in its own folder and return its log.

    A failed measure named in may_fail is a point that the deck expects to
    carry no edge, as in its own bench entry. Any other error fails the run.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n")
    (folder / f"{name}.sp").write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "ngspice.log").read_text(errors="replace")
    expected = re.compile(rf"^Error: measure\s+({'|'.join(may_fail) or '$^'})\s+when")
    errors = [line for line in text.splitlines()
              if (line.lower().startswith("error") and not expected.match(line))
              or "Unable to open" in line or "mismatched XSPICE/co-simulator" in line]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"{name} failed ({first}), see {folder / 'ngspice.log'}")
    return text


def icarus(what, top, sources, folder, plusargs=(), includes=()):
    """Compile sources with Icarus Verilog and run top in folder; the log is vvp.log."""
    program = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *(f"-I{path}" for path in includes), "-s", top,
                               "-o", str(program), *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{what} does not compile: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise BenchError(f"{what} run failed, see {folder / 'vvp.log'}")


def figures(text):
    """Every "name = number" line of a log."""
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


def need(values, source, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def child_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60

import os
import re
import subprocess
from pathlib import Path

from .checks import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches"
FATAL = re.compile(r"^\s*(error|fatal)\b|^\s*\S.*\berror:|is not a valid .* line, ignored|"
                   r"^\s*undefined parameter|timestep too small|simulation\(s\) aborted|"
                   r"no such command", re.IGNORECASE)
REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!$")
REVERSAL_LIMIT = 10e-12
PROJECT_INCLUDE = re.compile(r"^\.include\s+['\"]?\$ROOT/([^'\"\s]+)['\"]?\s*$", re.IGNORECASE)
LOCAL_INCLUDE = re.compile(r"^\.include\s+['\"]?([\w.-]+)['\"]?\s*$", re.IGNORECASE)


class Corner:
    """Settings that signoff passes to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(key)]
        if missing:
            raise MeasurementError(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED") or None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasurementError(f"{path}: no such file")

        # The netlist must be read here, so that signoff sees these cells simulated.
        self.cells = self.netlist.read_text()

    def place(self, name):
        """Folder of the run called name, where its data files and results are."""
        return self.folder / name

    def compose(self, deck, parameters=None, data=()):
        """Text of a deck of benches/ with this corner's models and cells and changed defaults."""
        path = DECKS / deck
        if not path.is_file():
            raise MeasurementError(f"benches/{deck}: no such deck")
        lines = path.read_text().splitlines()
        if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
            raise MeasurementError(f"benches/{deck}: the first line must be its title")

        # PARAMETERS
        for name, value in (parameters or {}).items():
            pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=", re.IGNORECASE)
            found = [index for index, line in enumerate(lines) if pattern.match(line)]
            if len(found) != 1:
                raise MeasurementError(f"benches/{deck} has {len(found)} defaults for {name}")
            lines[found[0]] = f".param {name} = {value}"

        # INCLUDES
        body = []
        included = set()
        for line in lines[1:]:
            project = PROJECT_INCLUDE.match(line.strip())
            local = LOCAL_INCLUDE.match(line.strip())
            if project:
                # Project files are inlined so that $ROOT in them points at this project.
                source = ROOT / project.group(1)
                if not source.is_file():
                    raise MeasurementError(f"benches/{deck}: {project.group(1)}: no such file")
                body.append(f"* {project.group(1)}")
                body.append(source.read_text().replace("$ROOT", str(ROOT)))
                continue
            if local:
                included.add(local.group(1))
            body.append(line)
        absent = [name for name in data if name not in included]
        if absent:
            raise MeasurementError(f"benches/{deck} does not include {', '.join(absent)}")
        missing = sorted(included - set(data))
        if missing:
            raise MeasurementError(f"benches/{deck} needs {', '.join(missing)}")

        head = [lines[0], f".include {self.header}", f".include {self.netlist}"]
        return "\n".join(head + body) + "\n"

    def run_deck(self, name, deck, parameters=None, data=None, timeout=1500):
        """Run a deck of benches/ in a folder of its own, with data files written beside it."""
        data = data or {}
        folder = self.place(name)
        folder.mkdir(parents=True, exist_ok=True)
        text = self.compose(deck, parameters, data)
        for file_name, content in data.items():
            (folder / file_name).write_text(content.rstrip("\n") + "\n")
        stem = Path(deck).stem
        (folder / f"{stem}.sp").write_text(text)
        log = folder / f"{stem}.log"
        try:
            done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder,
                                  capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{name}: ngspice ran past {timeout} s") from None
        output = done.stdout + done.stderr
        log.write_text(output)
        if done.returncode != 0:
            raise MeasurementError(f"{name}: ngspice exited with {done.returncode}, see {log}")
        errors = []
        reversals = []
        for line in output.splitlines():
            # d_cosim reports each analog step that ngspice rejects after Icarus has moved on.
            # Steps back of up to 10 ps are taken: the logic samples on falling edges, 50 ns
            # after the comparators last moved. A longer one fails the run.
            found = REVERSAL.match(line.strip())
            if found:
                reversals.append(float(found.group(1)) - float(found.group(2)))
            elif FATAL.search(line):
                errors.append(line)
        if errors:
            raise MeasurementError(f"{name}: {errors[0].strip()} (see {log})")
        if reversals:
            print(f"{name}: {len(reversals)} steps taken back by d_cosim, "
                  f"the longest {max(reversals) * 1e12:.2f} ps")
            if max(reversals) > REVERSAL_LIMIT:
                raise MeasurementError(f"{name}: d_cosim went back {max(reversals):.3g} s")
        return output


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)

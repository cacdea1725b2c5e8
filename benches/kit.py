"""Kit corners and ngspice start-up for benches run outside signoff"""

import os
import re
import resource
import subprocess

# locked corners, and the fast process at the hot end with the low supplies
CORNERS = {
    "tt": dict(process="tt", res="typ", cap="typ", hbt="typ", dio="tt", temp=27, vdd=1.2, vcc=2.5),
    "ss_cold": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", temp=0, vdd=1.14, vcc=2.375),
    "ss_hot": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", temp=105, vdd=1.14, vcc=2.375),
    "ff_cold": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", temp=0, vdd=1.26, vcc=2.625),
    "ff_hot": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", temp=105, vdd=1.14, vcc=2.375),
}
LOCKED = ("tt", "ss_cold", "ss_hot", "ff_cold")

OSDI_MODELS = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

# ngspice's own cost counts, cumulative over a session's analyses; RUSAGE ends every control block
RUSAGE = "rusage all"
COUNT_LABELS = {"iterations": "Total iterations", "timepoints": "Transient timepoints"}
COUNTS = {"iterations": 0, "timepoints": 0, "runs": 0, "uncounted": 0}


class KitError(Exception):
    pass


def cpu_seconds():
    """CPU seconds of this process and its finished children."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def session_counts(text):
    """Newton iterations and transient time points of one ngspice session from its log, the last of the
    cumulative lines that 'rusage all' or '.options acct' print, or None where the log has none."""
    found = {}
    for key, label in COUNT_LABELS.items():
        matches = re.findall(rf"^\s*{re.escape(label)}\s*=\s*(\d+)\s*$", text, flags=re.M)
        if matches:
            found[key] = int(matches[-1])
    if not found:
        return None
    if "iterations" not in found:
        raise KitError("an ngspice log gives transient time points but no total iterations")
    found.setdefault("timepoints", 0)
    return found


def tally(text):
    """Adds one ngspice session's counts to this process's totals; a session that printed none, such as a
    start that stopped, is counted as uncounted."""
    counts = session_counts(text)
    COUNTS["runs"] += 1
    if counts is None:
        COUNTS["uncounted"] += 1
        return None
    for key in COUNT_LABELS:
        COUNTS[key] += counts[key]
    return counts


def add_counts(figures):
    """Adds the counts that a child bench printed (newton_iterations, timepoints, ngspice_runs,
    uncounted_runs) to this process's totals."""
    for key, name in (("iterations", "newton_iterations"), ("timepoints", "timepoints"), ("runs", "ngspice_runs"),
                      ("uncounted", "uncounted_runs")):
        if name not in figures:
            raise KitError(f"a child bench printed no {name}")
        value = float(figures[name])
        if value < 0 or value != int(value):
            raise KitError(f"a child bench printed {name} = {figures[name]}, not a count")
        COUNTS[key] += int(value)


def count_lines():
    """Figure lines of this process's ngspice counts, printed beside cpu_s."""
    return [f"newton_iterations = {COUNTS['iterations']}", f"timepoints = {COUNTS['timepoints']}",
            f"ngspice_runs = {COUNTS['runs']}", f"uncounted_runs = {COUNTS['uncounted']}"]


def pdk_path():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


def stdcell_path():
    return os.path.join(pdk_path(), "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def header_lines(corner, conditions=False):
    """Corner libraries of the kit for a dict with process, res, cap, hbt and dio; with conditions, the
    temperature and the supply parameters follow."""
    models = os.path.join(pdk_path(), "libs.tech", "ngspice", "models")
    try:
        lines = [
            f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
            f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
            f".lib {models}/cornerRES.lib res_{corner['res']}",
            f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
            f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
            f".lib {models}/cornerDIO.lib dio_{corner['dio']}",
        ]
        if conditions:
            lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']} vcc={corner['vcc']}"]
    except KeyError as missing:
        raise KitError(f"corner lacks {missing}")
    return lines


def write_header(folder, corner, conditions=False, extra=()):
    """Writes folder/header.spice for a corner given by name or as a dict, and returns its path."""
    if isinstance(corner, str):
        if corner not in CORNERS:
            raise KitError(f"unknown corner {corner}")
        corner = CORNERS[corner]
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(header_lines(corner, conditions) + list(extra)) + "\n")
    return path


def write_spiceinit(folder, keep=False):
    """ngspice start-up file of a run folder: one thread and the kit's OSDI models. With keep, a file
    already there (signoff's own) is left as it is."""
    path = os.path.join(folder, ".spiceinit")
    if keep and os.path.exists(path):
        return path
    osdi = os.path.join(pdk_path(), "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in OSDI_MODELS]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def named_corner(name):
    """A locked or extra corner by name, for a run outside signoff (no header yet)."""
    if name not in CORNERS:
        raise KitError(f"unknown corner {name}")
    corner = CORNERS[name]
    return dict(name=name, temp=corner["temp"], vdd=corner["vdd"], vcc=corner["vcc"], header=None)


def signoff_corner():
    """The corner that signoff runs, from its environment, or None outside signoff."""
    if not os.environ.get("SIGNOFF_NETLIST"):
        return None
    try:
        return dict(
            name=os.environ.get("SIGNOFF_CORNER", "?"),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            vcc=float(os.environ["SIGNOFF_VCC"]),
            header=os.environ["SIGNOFF_HEADER"],
            netlists=[os.environ["SIGNOFF_NETLIST"]],
        )
    except KeyError as missing:
        raise KitError(f"signoff left {missing} unset")
    except ValueError as garbled:
        raise KitError(f"signoff gave a corner setting that is not a number: {garbled}")


def settable(node):
    """False for a node that an extracted netlist ties to ground. Magic's netlists tie their substrate
    node to ground through 1 mohm, and an .ic there fights the tie: with it, the slices' start run of the
    lane stopped at its transient operating point at ss_hot."""
    return node.rsplit(".", 1)[-1] != "untied_substrate"


class Pipe:
    """One ngspice process in pipe mode, its whole dialogue written to a log. Each answer ends where
    ngspice echoes a numbered mark."""

    def __init__(self, deck, folder, log_path, mark):
        self.log_path = log_path
        self.mark = mark
        self.count = 0
        self.log = open(log_path, "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                            bufsize=1, errors="replace")
        except OSError as problem:
            self.log.close()
            raise KitError(f"ngspice could not be started: {problem}")

    def run(self, commands):
        """Sends the commands and returns ngspice's answer as lines."""
        self.count += 1
        marker = f"{self.mark}-{self.count}"
        try:
            for command in commands:
                self.process.stdin.write(command + "\n")
            self.process.stdin.write(f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise KitError(f"ngspice stopped, see {self.log_path}")
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return lines
            lines.append(line.rstrip("\n"))
        self.log.flush()
        raise KitError(f"ngspice stopped before it answered, see {self.log_path}")

    def cpu(self):
        """CPU seconds that the process has used so far."""
        try:
            with open(f"/proc/{self.process.pid}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, ValueError, IndexError) as problem:
            raise KitError(f"the CPU time of ngspice could not be read: {problem}")

    def close(self):
        # Ask for the session's counts first, and tally them once the log is complete
        try:
            self.run([RUSAGE])
        except KitError:
            pass

        # Close stdin here even where ngspice has gone, so that no buffered line is flushed into a broken
        # pipe when the object is collected
        for step in (lambda: self.process.stdin.write("quit\n"), self.process.stdin.close):
            try:
                step()
            except BrokenPipeError:
                pass
        self.log.write(self.process.stdout.read())
        self.process.wait()
        self.log.close()
        with open(self.log_path, errors="replace") as handle:
            tally(handle.read())

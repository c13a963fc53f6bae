# ------------------------------------------------------------------------------
# spice.py    ngspice runs and corner settings of the benches
# ------------------------------------------------------------------------------

import os
import resource
import subprocess
import sys

# Sign-off variables by corner key
VARIABLES = {
    "header":  "SIGNOFF_HEADER",
    "netlist": "SIGNOFF_NETLIST",
    "dir":     "SIGNOFF_DIR",
    "vdd":     "SIGNOFF_VDD",
    "temp":    "SIGNOFF_TEMP",
    "name":    "SIGNOFF_CORNER",
    "seed":    "SIGNOFF_SEED",
}
NUMBERS = ("vdd", "temp")
OPTIONAL = {"temp": None, "name": "?", "seed": "none"}

# A log line that starts with one of these words, or holds one of the
# phrases, voids the run.
FAILED_STARTS = ("error", "fatal")
FAILED_PHRASES = ("aborted", "timestep too small", "singular")


class SpiceError(RuntimeError):
    pass


# ==============================================================================
# Corner
# ==============================================================================

def corner(*needed):
    """Settings of the run from the SIGNOFF_* variables.

    header, netlist, dir and vdd must be set, and so must every other key
    named in needed; the others default to "?" (name), "none" (seed) and
    None (temp).
    """
    settings = {}
    for key, variable in VARIABLES.items():
        text = os.environ.get(variable)
        if text is None:
            if key not in OPTIONAL or key in needed:
                raise SpiceError(f"{variable} is not set")
            settings[key] = OPTIONAL[key]
            continue
        if key in NUMBERS:
            try:
                settings[key] = float(text)
            except ValueError:
                raise SpiceError(f"{variable} is not a number: '{text}'") from None
        else:
            settings[key] = text
    return settings


# ==============================================================================
# Runs
# ==============================================================================

def write_deck(name, body, corner, folder, title=None):
    """Deck NAME.spice with its title line and the corner's includes, and .spiceinit."""
    deck = os.path.join(folder, f"{name}.spice")
    with open(deck, "w") as handle:
        handle.write(f"{title or name}\n")
        handle.write(f".include {corner['header']}\n")
        handle.write(f".include {corner['netlist']}\n")
        handle.write(body)
        handle.write(".end\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    return deck


def failures(text):
    lines = []
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(FAILED_STARTS) or any(phrase in lowered
                                                    for phrase in FAILED_PHRASES):
            lines.append(line.strip())
    return lines


def announce(name):
    sys.stdout.flush()
    print(f"run {name}", file=sys.stderr, flush=True)


def run(name, body, corner, folder=None, title=None):
    """Runs one deck with ngspice -b in folder, the run's own by default.

    Returns the log's text and the CPU seconds that ngspice took.
    """
    folder = folder or corner["dir"]
    deck = write_deck(name, body, corner, folder, title)
    log = os.path.join(folder, f"{name}.log")
    announce(name)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    with open(log) as handle:
        text = handle.read()
    failed = failures(text)
    if result.returncode != 0 or failed:
        raise SpiceError(f"ngspice failed on run {name} (exit {result.returncode}): "
                         f"{failed[0] if failed else 'see ' + log}")
    return text, cpu


# ==============================================================================
# Pipe mode
# ==============================================================================

class Session:
    """One ngspice process in pipe mode, so the deck is expanded only once.

    Each call sends control lines, waits for a marker echoed after them and
    returns the CPU seconds that the process spent on them.
    """

    def __init__(self, name, body, corner):
        self.name = name
        folder = corner["dir"]
        self.deck = write_deck(name, body, corner, folder)
        self.log = open(os.path.join(folder, f"{name}.log"), "w")
        announce(name)
        self.process = subprocess.Popen(["ngspice", "-p", self.deck], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.marker = 0
        self.cpu_total = 0.0
        self.call(["set wr_singlescale"])

    def _cpu(self):
        with open(f"/proc/{self.process.pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def call(self, lines, label=None):
        """Sends lines; label names the run for the progress line."""
        if label:
            announce(label)
        self.marker += 1
        tag = f"@@{self.name}_{self.marker}"
        before = self._cpu()
        for line in lines + [f"echo {tag}"]:
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        text = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise SpiceError(f"ngspice stopped in {self.name}; see {self.log.name}")
            self.log.write(line)
            if line.strip() == tag:
                break
            text.append(line)
        failed = failures("".join(text))
        if failed:
            self.close()
            raise SpiceError(f"ngspice failed in {self.name}: {failed[0]}")
        cpu = self._cpu() - before
        self.cpu_total += cpu
        return cpu

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()

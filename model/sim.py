"""Corner settings and ngspice runs"""

import contextlib
import contextvars
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FAILURE = re.compile(r"(?im)^\s*(error|fatal)|simulation\(s\) aborted|timestep too small")

# Other benches share the machine, so a bench keeps at most this many child
# processes running, each on one thread.
PARALLEL_RUNS = 3

_slots = threading.BoundedSemaphore(PARALLEL_RUNS)
_output = threading.Lock()
_meters = contextvars.ContextVar("meters", default=())


class BenchError(Exception):
    pass


def say(line):
    """Print one whole line, so that lines from concurrent runs never mix."""
    with _output:
        sys.stdout.write(f"{line}\n")
        sys.stdout.flush()


def log(message, name="bench"):
    say(f"{name}: {message}")


def corner():
    """The corner that signoff hands to a command bench, from the environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "nsel": int(float(os.environ.get("SIGNOFF_NSEL", "1"))),
        }
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set") from None
    except ValueError as garbled:
        raise BenchError(f"unreadable corner setting: {garbled}") from None


def write_spiceinit(folder, osdi=()):
    """One thread, the kit's compiled device models and any of the model's own."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for path in [kit / model for model in KIT_MODELS] + [Path(extra) for extra in osdi]:
        if not path.exists():
            raise BenchError(f"missing device model {path}")
        lines.append(f"osdi {path}")
    # Replace the file whole, because a run that starts meanwhile may be reading it.
    path = Path(folder) / ".spiceinit"
    partial = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)


# CPU accounting

class Meter:
    """CPU seconds of the child processes run inside a metered block."""

    def __init__(self):
        self.cpu = 0.0
        self.runs = 0
        self._lock = threading.Lock()

    def add(self, cpu):
        with self._lock:
            self.cpu += cpu
            self.runs += 1


@contextlib.contextmanager
def metered():
    """Count the CPU of every child run in this block, in jobs started from it too."""
    meter = Meter()
    token = _meters.set(_meters.get() + (meter,))
    try:
        yield meter
    finally:
        _meters.reset(token)


def run_child(args, cwd=None):
    """Run one process in a free slot and return its exit code, stdout, stderr, CPU
    seconds and wall seconds from the start. The process is reaped with wait4, which
    gives its own CPU even while others run."""
    with _slots, tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        start = time.time()
        process = subprocess.Popen(args, cwd=cwd, stdin=subprocess.DEVNULL, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        wall = time.time() - start
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        stdout = out.read().decode(errors="replace")
        stderr = err.read().decode(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime
    for meter in _meters.get():
        meter.add(cpu)
    return process.returncode, stdout, stderr, cpu, wall


def run_ngspice(folder, name, deck, logger=log):
    """Run one deck in folder, fail on any ngspice error, and return its log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    code, stdout, stderr, cpu, wall = run_child(["ngspice", "-b", path.name], cwd=folder)
    text = stdout + stderr
    (folder / f"{name}.log").write_text(text)
    if code != 0 or FAILURE.search(text):
        raise BenchError(f"ngspice failed on {name} (see {folder / (name + '.log')})")
    logger(f"{name}: {cpu:.1f} s CPU, {wall:.1f} s wall")
    return text


# runs shared between benches

# Benches at one corner repeat the fit's block runs. An identical deck runs once
# in a build, and a later bench takes its outputs from the store. Files under the
# kit are keyed by their path alone, so a kit update needs make clean.
STORE = ROOT / "build" / "runs"
STORE_FORMAT = "1"
POLL = 1.0

_ngspice_version = None


def joined_lines(text):
    """Lines with continuations joined, outer blanks stripped, and comment and
    blank lines dropped."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def master(line):
    """Subcircuit that an instance line calls."""
    names = [token for token in line.split()[1:] if "=" not in token]
    if not names:
        raise BenchError(f"instance line without a subcircuit: {line}")
    return names[-1].lower()


def local_file(token, folder):
    path = Path(token.strip("'\""))
    return path if path.is_absolute() else Path(folder) / path


def expanded(text, folder):
    """Deck lines with each include of a file outside the kit put in its place."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = []
    for line in joined_lines(text):
        words = line.split()
        if words[0].lower() in (".include", ".inc", ".lib") and len(words) >= 2:
            path = local_file(words[1], folder)
            if not str(path).startswith(kit):
                if not path.is_file():
                    raise BenchError(f"included file {path} does not exist")
                lines += expanded(path.read_text(errors="replace"), path.parent)
                continue
        lines.append(line)
    return lines


def essential(text, folder):
    """The parts of a deck that its simulation depends on: its own lines, the
    subcircuits that it reaches, and the parameters that something reads."""
    top, blocks, body = [], {}, None
    for line in expanded(text, folder):
        words = line.split()
        if words[0].lower() == ".subckt":
            body = [line]
            blocks[words[1].lower()] = body
        elif words[0].lower() == ".ends":
            if body is None:
                raise BenchError(".ends without a .subckt in the deck or its includes")
            body.append(".ends")
            body = None
        elif body is not None:
            body.append(line)
        else:
            top.append(line)

    # follow the instances down from the top level
    reached, waiting = set(), [master(line) for line in top if line[0] in "xX"]
    while waiting:
        name = waiting.pop()
        if name in reached or name not in blocks:
            continue
        reached.add(name)
        waiting += [master(line) for line in blocks[name][1:] if line[0] in "xX"]
    kept = [line for name in sorted(reached) for line in blocks[name]]

    # keep the parameters that another kept line reads
    plain = [line for line in top if not line.lower().startswith(".param")]
    words = set().union(*map(read_names, plain + kept))
    waiting = [line for line in top if line.lower().startswith(".param")]
    while True:
        reads = [line for line in waiting if set(re.findall(r"(\w+)\s*=", line.lower())) & words]
        if not reads:
            break
        for line in reads:
            waiting.remove(line)
            kept.append(line)
            words |= read_names(line)
    return plain + kept


def read_names(line):
    """Names that a line may read as parameters: those in braces and those
    assigned bare."""
    line = line.lower()
    found = set()
    for expression in re.findall(r"\{([^}]*)\}", line) + re.findall(r"=\s*([a-z_][\w.]*)", line):
        found |= set(re.findall(r"[a-z_]\w*", expression))
    if line.startswith(".param"):
        found |= set(re.findall(r"[a-z_]\w*", " ".join(re.findall(r"=\s*([^=]+?)(?=\s+\w+\s*=|$)", line))))
    return found


def run_key(folder, deck):
    """Digest of what decides a run's outputs: the deck's essential lines, the
    start-up file and the simulator's version."""
    global _ngspice_version
    if _ngspice_version is None:
        done = subprocess.run(["ngspice", "-v"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
        if done.returncode != 0 or "ngspice" not in done.stdout:
            raise BenchError(f"ngspice -v failed: {(done.stdout + done.stderr).strip()[:200]}")
        _ngspice_version = done.stdout.strip()
    spiceinit = Path(folder) / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"missing {spiceinit}")
    startup = spiceinit.read_text()
    models = []
    for line in startup.splitlines():
        words = line.split()
        if words and words[0] == "osdi":
            path = local_file(words[1], folder)
            if not path.is_file():
                raise BenchError(f"missing device model {path}")
            models.append(hashlib.sha256(path.read_bytes()).hexdigest())
    digest = hashlib.sha256()
    for part in [STORE_FORMAT, _ngspice_version, startup, *models, *essential(deck, folder)]:
        digest.update(part.encode() + b"\n")
    return digest.hexdigest()


def alive(claim):
    """Whether the process that wrote a claim still runs."""
    try:
        pid, started = (claim / "owner").read_text().split()
        stat = Path(f"/proc/{pid}/stat").read_text()
    except (OSError, ValueError):
        return False
    return stat.rsplit(")", 1)[1].split()[19] == started


def take(claim):
    """Claim a run for this process. The claim appears whole, with its owner
    inside, or not at all."""
    start = Path(f"/proc/{os.getpid()}/stat").read_text().rsplit(")", 1)[1].split()[19]
    partial = claim.with_name(f"{claim.name}.{os.getpid()}.{threading.get_ident()}")
    partial.mkdir()
    (partial / "owner").write_text(f"{os.getpid()} {start}\n")
    try:
        os.rename(partial, claim)
        return True
    except OSError:
        shutil.rmtree(partial, ignore_errors=True)
        return False


def outputs(folder, name):
    return [path for path in Path(folder).glob(f"{glob_escape(name)}.*") if path.suffix != ".sp"]


def glob_escape(text):
    return re.sub(r"([*?\[])", r"[\1]", text)


def publish(key, folder, name, cpu):
    """Put a finished run's outputs in the store under its key, with a list of
    them that names the run and its CPU."""
    partial = STORE / f"{key}.{os.getpid()}.{threading.get_ident()}"
    partial.mkdir(parents=True)
    files = outputs(folder, name)
    for path in files:
        shutil.copy2(path, partial / path.name)
    listing = [f"{Path(folder) / name} {cpu:.1f}"] + [f"{path.name} {path.stat().st_size}" for path in files]
    (partial / "source").write_text("\n".join(listing) + "\n")
    try:
        os.rename(partial, STORE / key)
    except OSError:
        shutil.rmtree(partial, ignore_errors=True)


def stored(entry):
    """The run and CPU that a store entry names, and its files, or None where
    the entry is missing or incomplete."""
    try:
        lines = [line.rsplit(" ", 1) for line in (entry / "source").read_text().splitlines()]
        source, cpu = lines[0][0], float(lines[0][1])
        files = {name: int(size) for name, size in lines[1:]}
        if any((entry / name).stat().st_size != size for name, size in files.items()):
            return None
    except (OSError, ValueError, IndexError):
        return None
    return source, cpu, list(files)


def run_shared(folder, name, deck, logger=log):
    """run_ngspice, or the outputs of the identical run that another bench made
    in this build. A run that another bench is making is waited for."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    key = run_key(folder, deck)
    entry, claim = STORE / key, STORE / f"{key}.claim"
    STORE.mkdir(parents=True, exist_ok=True)
    while True:
        if found := stored(entry):
            source, cpu, files = found
            for file in files:
                shutil.copy2(entry / file, folder / file)
            logger(f"{name}: the identical run of {source} ({cpu:.1f} s CPU there)")
            return (folder / f"{name}.log").read_text()
        # An entry that lacks files, as in a copy that left large files out, is run again.
        if entry.exists():
            return run_ngspice(folder, name, deck, logger)
        if not take(claim):
            if not alive(claim):
                shutil.rmtree(claim, ignore_errors=True)
            time.sleep(POLL)
            continue
        try:
            with metered() as meter:
                text = run_ngspice(folder, name, deck, logger)
            publish(key, folder, name, meter.cpu)
            return text
        finally:
            shutil.rmtree(claim, ignore_errors=True)


def cpu_seconds():
    """CPU time of every finished child process of this script."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compile_osdi(source, folder, logger=log):
    """Compile a Verilog-A file with OpenVAF into folder and return the .osdi path."""
    source = Path(source)
    target = Path(folder) / (source.stem + ".osdi")
    code, stdout, stderr, _, _ = run_child(["openvaf", str(source), "-o", str(target)])
    if code != 0 or not target.exists():
        raise BenchError(f"openvaf failed on {source.name}: {(stdout + stderr).strip()}")
    logger(f"compiled {source.name} into {target}")
    return target


# concurrent runs

class Job:
    """A call run on its own thread, with the meters of the code that started it
    unless it is detached, and a meter of its own."""

    def __init__(self, call, *args, detached=False, **kwargs):
        self.meter = Meter()
        self._value = None
        self._failure = None
        context = contextvars.Context() if detached else contextvars.copy_context()
        inherited = () if detached else _meters.get()

        def body():
            _meters.set(inherited + (self.meter,))
            try:
                self._value = call(*args, **kwargs)
            except BaseException as failure:
                self._failure = failure

        # not a daemon, so that a failing bench still waits for the runs it started
        self._thread = threading.Thread(target=context.run, args=(body,))
        self._thread.start()

    @property
    def cpu(self):
        return self.meter.cpu

    def wait(self):
        self._thread.join()
        return self._failure

    def result(self):
        """The call's value once it has finished, or its exception raised here."""
        failure = self.wait()
        if failure is not None:
            raise failure
        return self._value


def start(call, *args, **kwargs):
    return Job(call, *args, **kwargs)


def together(*calls):
    """Run zero-argument calls at once and return their values in order. Every call
    is left to finish before the first failure is raised, so no run is orphaned."""
    jobs = [Job(call) for call in calls]
    failures = [job.wait() for job in jobs]
    for failure in failures:
        if failure is not None:
            raise failure
    return [job.result() for job in jobs]

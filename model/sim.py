"""Corner settings and ngspice runs"""

import contextlib
import contextvars
import os
import re
import resource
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


def corner(nsel=None):
    """The corner that signoff hands to a command bench, from the environment. A
    bench whose rows set no nsel gives it on its command line."""
    try:
        run = {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        }
        given = os.environ.get("SIGNOFF_NSEL")
        given = None if given is None else int(float(given))
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set") from None
    except ValueError as garbled:
        raise BenchError(f"unreadable corner setting: {garbled}") from None
    if given is None and nsel is None:
        raise BenchError("N is not set: give the row at = {nsel = 0 or 1} (SIGNOFF_NSEL) "
                         "or the bench's command --nsel")
    if given is not None and nsel is not None and given != nsel:
        raise BenchError(f"SIGNOFF_NSEL = {given} differs from the command's --nsel {nsel}")
    run["nsel"] = given if given is not None else nsel
    if run["nsel"] not in (0, 1):
        raise BenchError(f"nsel must be 0 (N = 25) or 1 (N = 26), not {run['nsel']}")
    return run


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


# netlist lines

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

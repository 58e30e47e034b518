"""Corner settings and ngspice runs"""

import os
import re
import resource
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FAILURE = re.compile(r"(?im)^\s*(error|fatal)|simulation\(s\) aborted|timestep too small")


class BenchError(Exception):
    pass


def log(message, name="bench"):
    print(f"{name}: {message}", flush=True)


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
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, deck, logger=log):
    """Run one deck in folder, fail on any ngspice error, and return its log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0 or FAILURE.search(text):
        raise BenchError(f"ngspice failed on {name} (see {folder / (name + '.log')})")
    logger(f"{name}: {cpu:.1f} s CPU, {time.time() - start:.1f} s wall")
    return text


def cpu_seconds():
    """CPU time of every finished child process of this script."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compile_osdi(source, folder, logger=log):
    """Compile a Verilog-A file with OpenVAF into folder and return the .osdi path."""
    source = Path(source)
    target = Path(folder) / (source.stem + ".osdi")
    result = subprocess.run(["openvaf", str(source), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"openvaf failed on {source.name}: {(result.stdout + result.stderr).strip()}")
    logger(f"compiled {source.name} into {target}")
    return target

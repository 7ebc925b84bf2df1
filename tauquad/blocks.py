"""Block bench runner"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tauquad.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FAILURES = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|interrupted due to error", re.M)


def corners():
    """Corners of the specification, by name."""
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def header(corner, seed=0):
    """Model libraries, temperature and supply of one corner, with mismatch when a seed is given."""
    end = "_mismatch" if seed else ""
    process, passive = corner["process"], corner.get("res", "typ")
    lines = [f"* {corner['name']}"]
    lines += [f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}{end}",
              f".lib {MODELS}/models/cornerMOShv.lib mos_{process}{end}",
              f".lib {MODELS}/models/cornerRES.lib res_{passive}{end}",
              f".lib {MODELS}/models/cornerCAP.lib cap_{corner.get('cap', 'typ')}{end}",
              f".lib {MODELS}/models/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}{end}",
              f".lib {MODELS}/models/cornerDIO.lib dio_{process}",
              f".include {MODELS}/models/sg13g2_bondpad.lib",
              f".option seed={seed or 1} method=gear reltol=1e-4",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def run(deck, name, seed, folder):
    """Run one block deck at one corner in its own folder, and print its figures."""
    corner = corners()[name]
    work = folder / f"{Path(deck).stem}_{name}" / (f"seed{seed}" if seed else "nominal")
    work.mkdir(parents=True, exist_ok=True)

    # Load the kit's OSDI models at start-up
    (work / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi {path}\n" for path in sorted((MODELS / "osdi").glob("*.osdi"))))
    body = Path(deck).read_text().split("\n", 1)[1]
    text = header(corner, seed) + body.replace("$ROOT", str(ROOT))
    (work / "run.sp").write_text(text)
    print(f"blocks: {deck} at {name}{f' seed {seed}' if seed else ''} in {work}", flush=True)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(work), "PDK": "ihp-sg13g2"})
    (work / "run.log").write_text(done.stdout + done.stderr)
    bad = FAILURES.findall(done.stdout + done.stderr)
    if done.returncode or bad:
        print(f"blocks: ngspice failed at {name}: {' | '.join(bad[:3]) or done.returncode}", file=sys.stderr)
        return False
    for line in done.stdout.splitlines():
        if re.match(r"^\w+\s*=\s*\S+$", line.strip()):
            print(f"  {name}: {line.strip()}")
    return True


def runner(name, deck, seed):
    """Run a deck at one corner in the current folder, as run_CORNER.sp and run_CORNER.log."""
    corner = corners()[name]
    work = Path.cwd()
    suffix = f"_s{seed}" if seed else ""
    (work / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n" + "".join(
        f"osdi {path}\n" for path in sorted((MODELS / "osdi").glob("*.osdi"))))
    body = Path(deck).read_text().split("\n", 1)[1]
    (work / f"run_{name}{suffix}.sp").write_text(header(corner, seed) + body.replace("$ROOT", str(ROOT)))
    done = subprocess.run(["ngspice", "-b", f"run_{name}{suffix}.sp"], cwd=work, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(work), "PDK": "ihp-sg13g2"})
    (work / f"run_{name}{suffix}.log").write_text(done.stdout + done.stderr)
    print(f"log: {work / f'run_{name}{suffix}.log'} (exit {done.returncode})")
    return done.returncode


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--runner":
        # Serve block drivers that call a runner as RUNNER CORNER DECK [SEED]
        arguments = sys.argv[2:]
        sys.exit(runner(arguments[0], arguments[1], int(arguments[2]) if len(arguments) > 2 else 0))
    parser = argparse.ArgumentParser(description="Run a block deck at corners of the specification.")
    parser.add_argument("deck")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--folder", default=str(ROOT / "build" / "blocks"))
    arguments = parser.parse_args()
    results = [run(arguments.deck, name, arguments.seed, Path(arguments.folder)) for name in arguments.corners]
    sys.exit(0 if all(results) else 1)


if __name__ == "__main__":
    main()

# ==============================================================================
# meas_cli.py : run the measurement command lines from tests
# ==============================================================================
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_module(module, folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder),
               PYTHONPATH=str(ROOT / "python") + os.pathsep + os.environ.get("PYTHONPATH", ""))
    if folder is None:
        del env["SIGNOFF_DIR"]
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def run_post(folder, *args):
    return run_module("ossad_meas.post", folder, *args)


def printed(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines())}

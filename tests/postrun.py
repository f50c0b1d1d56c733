import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(script, folder):
    """A post script of benches/lib run on folder as signoff runs it."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lib", script)],
                          env=env, capture_output=True, text=True, check=False)


def figure(stdout, name):
    """The number of the 'NAME = VALUE' line that a bench printed."""
    for line in stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    raise AssertionError(f"{name} not printed")

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run_script(script, arguments, environment=None):
    """A bench script run from the project's root, with no sign-off variables."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), *arguments],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def figures(result):
    """Every 'name = value' line of a script's output, as floats."""
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return values

"""A bench's tool calls, each with its output kept in a log."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class BenchError(Exception):
    pass


def run(command, log, timeout, env=None):
    """Run command from the project root and return its stdout; any failure raises."""
    try:
        done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} can't be started: {error}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(map(str, command))} ran past {timeout} s") from None
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {done.returncode}, see {log}")
    return done.stdout

# =============================================================================
# stage.py          wall and CPU time of one build stage
# =============================================================================

import resource
import subprocess
import sys
import time

USAGE = "usage: python -m iterchain.stage NAME -- COMMAND [ARGS...]"


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(name, command):
    wall_start = time.monotonic()
    cpu_start = child_cpu_seconds()

    try:
        code = subprocess.call(command)
    except FileNotFoundError:
        print(f"stage {name}: command not found: {command[0]}", file=sys.stderr)
        code = 127
    except OSError as error:
        print(f"stage {name}: cannot run {command[0]}: {error.strerror}", file=sys.stderr)
        code = 126

    # A child killed by a signal comes back negative; report it the way a shell does
    if code < 0:
        code = 128 - code

    wall = time.monotonic() - wall_start
    cpu = (child_cpu_seconds() - cpu_start) / 60.0
    print(f"stage {name}: wall {wall:.1f} s, cpu {cpu:.2f} core-min, exit {code}", flush=True)
    return code


def main(argv):
    if len(argv) < 3 or argv[1] != "--":
        print(USAGE, file=sys.stderr)
        return 2
    return run(argv[0], argv[2:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

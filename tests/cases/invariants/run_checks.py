"""Run tundra/invariants.py once for each line of stdin, all in one Python.

A line holds the script's arguments, separated by tabs. Its output follows,
stdout and stderr together, then a line '== exit STATUS' as the script's
own exit would give it.
"""

import contextlib
import importlib.util
import io
import sys
import traceback


def run(module, script, arguments):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        sys.argv = [script] + arguments
        try:
            status = module.main()
        except SystemExit as stop:
            if stop.code is None or isinstance(stop.code, int):
                status = stop.code or 0
            else:
                print(stop.code, file=sys.stderr)
                status = 1
        except Exception:
            traceback.print_exc()
            status = 1
    return output.getvalue(), status


def main():
    script = sys.argv[1]
    spec = importlib.util.spec_from_file_location("invariants", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for line in sys.stdin:
        text, status = run(module, script, line.rstrip("\n").split("\t"))
        sys.stdout.write(text)
        if text and not text.endswith("\n"):
            sys.stdout.write("\n")
        sys.stdout.write("== exit %d\n" % status)
        sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())

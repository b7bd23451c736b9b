#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# record_loop_case.py : copies a recorded loop sweep into a test case
# ------------------------------------------------------------------------------
"""Copy a stability run's loop sweep, under a header of comment lines that
name its source. Run from the project root on a stability run folder, for
example after `signoff run signoff/telcharge.toml`:

    python3 tools/record_loop_case.py build/signoff/telcharge/spec/stability/tt csa tests/cases/loop_csa_tt.txt
"""
import pathlib
import subprocess
import sys


def main(folder, loop, target):
    folder = pathlib.Path(folder)
    sweep = (folder / f"loop_{loop}.txt").read_text().splitlines()
    values = [line.strip() for line in (folder / "post.log").read_text().splitlines() if f"{loop}_pm_deg" in line]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    header = [f"* {loop} loop sweep recorded by tools/record_loop_case.py from {folder} on commit {commit};",
              "* the run printed:"] + [f"* {line}" for line in values]
    pathlib.Path(target).write_text("\n".join(header + [line.rstrip() for line in sweep]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# record_noise_case.py : trims a noise summary into a test case
# ------------------------------------------------------------------------------
"""Copy the onoise lines of a noise bench's noise_parts.txt, leaving out the
sources under 1 uV and the devices left with none, so that the recorded case
stays small. Run from the project root after
`signoff sim signoff/telcharge.toml noise --corner tt`:

    python3 tools/record_noise_case.py build/signoff/telcharge.sim.noise/spec/noise/tt tests/cases/noise_summary_tt.txt
"""
import pathlib
import re
import sys

FLOOR = 1e-6
LINE = re.compile(r"^onoise_total(?:_(?P<name>.+?))?\s*=\s*(?P<value>\S+)\s*$")


def main(folder, target):
    folder = pathlib.Path(folder)
    lines = [line for line in (folder / "noise_parts.txt").read_text().splitlines() if LINE.match(line)]
    names = {LINE.match(line)["name"] for line in lines}
    devices = {name for name in names if name and any(other and other.startswith(name + "_") for other in names)}
    kept = [line for line in lines if LINE.match(line)["name"] not in devices and float(LINE.match(line)["value"]) >= FLOOR]
    owners = {device for device in devices for line in kept
              if (LINE.match(line)["name"] or "").startswith(device + "_")}
    kept += [line for line in lines if LINE.match(line)["name"] in owners]
    values = (folder / "post.log").read_text()
    header = ["* noise summary recorded by tools/record_noise_case.py from the tt noise run;",
              "* sources under 1 uV left out. The run printed:"]
    header += [f"* {line.strip()}" for line in values.splitlines() if "=" in line]
    pathlib.Path(target).write_text("\n".join(header + sorted(kept)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))

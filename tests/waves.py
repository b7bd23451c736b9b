# ------------------------------------------------------------------------------
# waves.py : ngspice-style wave and value files for the tests
# ------------------------------------------------------------------------------
import math

import numpy as np


def write_wave(folder, t, signals):
    """wrdata output with wr_singlescale and wr_vecnames."""
    names = ["time", *signals]
    columns = np.column_stack([t, *signals.values()])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{x: .10e}" for x in row) for row in columns]
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")


def write_values(folder, **values):
    text = "".join(f"{name} = {value:.10e}\n" for name, value in values.items())
    (folder / "values.txt").write_text(text)


def crrc4(t, start, tau):
    """CR-RC4 pulse of unit peak, peaking 4 tau after start."""
    x = np.clip((t - start) / tau, 0, None)
    return x**4 * np.exp(-x) / (256 * math.exp(-4))


def post_runner(main, folder, monkeypatch, capsys):
    """A call of a measurement module's main in folder, giving its exit code,
    printed figures and error text."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))

    def call(*argv):
        code = main(list(argv))
        out, err = capsys.readouterr()
        figures = {}
        for line in out.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return code, figures, err
    return call

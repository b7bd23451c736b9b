# ------------------------------------------------------------------------------
# variants.py : project copies with one change, for recorded runs
# ------------------------------------------------------------------------------
"""A recorded run changes one thing in a copy of the project under build/,
never in the product, then runs signoff sim there and keeps the figures."""
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def copy_project(folder, edits):
    """Copy the tracked and untracked files into build/FOLDER and apply each
    edit, a (path, function of the file's text) pair that must change the text."""
    target = ROOT / "build" / folder
    if target.exists():
        shutil.rmtree(target)
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target / name)
    for built in ("osdi", "gds", "extracted"):
        shutil.copytree(ROOT / "build" / built, target / "build" / built)
    for path, edit in edits:
        text = (target / path).read_text()
        changed = edit(text)
        if changed == text:
            raise SystemExit(f"variants: the edit of {path} for {folder} changed nothing")
        (target / path).write_text(changed)
    subprocess.run([sys.executable, "tools/nodeset.py"], cwd=target, check=True)
    return target


DRAWN_CORE = re.compile(r"\n\[\[cell\]\]\nname = \"core\"\nlayout = [^\n]*\nparasitics = [^\n]*\n")


def schematic_core(text):
    """signoff/telcharge.toml with the drawn core's layout key taken out, for a
    run that changes the core's netlist; the nodeset then follows the schematic."""
    return DRAWN_CORE.sub("\n", text)


def simulate(target, bench, corners, *options):
    """signoff sim in the copy; the text it printed and its exit code."""
    result = subprocess.run(["signoff", "sim", "signoff/telcharge.toml", bench, "--corner", corners, "-j", "2",
                             *options], cwd=target, capture_output=True, text=True, timeout=3600)
    return result.stdout + result.stderr, result.returncode


def figure(text, name):
    """Every value printed for a figure, as one cell of a table."""
    values = re.findall(rf"\b{name}=([-0-9.eE+]+)", text)
    return ", ".join(values) if values else "no value"


def commit_label():
    label = subprocess.run(["git", "log", "-1", "--format=%cs %h"], cwd=ROOT, capture_output=True, text=True).stdout
    # doc/ holds only what records write, so one record does not mark the next one's commit as changed
    dirty = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc"], cwd=ROOT, capture_output=True,
                           text=True).stdout
    return f"{label.strip()}{' with uncommitted changes' if dirty.strip() else ''}"


def schematic_blocks(text):
    """Blocks that a signoff sim printout says it simulated from their schematics."""
    match = re.search(r"^Not a sign-off\. Schematic of ([^;]+);", text, re.MULTILINE)
    if not match:
        raise ValueError("signoff did not say which blocks ran from their schematics")
    return [name.strip() for name in match[1].split(",")]


def core_view(text):
    """How the core was simulated, in words for a record page, and whether
    signoff said so; an unknown view fails the record."""
    try:
        blocks = schematic_blocks(text)
    except ValueError as error:
        return f"not known ({error})", False
    return ("the schematic" if "core" in blocks else "extracted from its layout"), True

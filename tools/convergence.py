"""Reruns sign-off decks with tighter settings and tables how far each printed figure moves.

Usage: python3 tools/convergence.py [--jobs N] OUT.md RUN_FOLDER [RUN_FOLDER ...]

Each RUN_FOLDER is one run of a bench from a sign-off (for example
build/signoff/channel/spec/transfer/tt). Every deck there (X.sp with its log X.log) is run
again twice in a scratch copy: once with every transient's largest step halved, once with
reltol = 1e-4. The table gives each figure that the deck printed in all three runs and its
largest change, in the figure's own unit. A deck with no transient has no step to halve, and
its row says so. Up to N folders run at once. The reruns take the sign-off's ngspice start-up file
from the run's spice/ folder. A deck that fails, or a figure missing from a rerun, makes the
script exit non-zero.
"""
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
TRAN = re.compile(r"(?im)^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\S+)")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TROUBLE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)


def figures(text):
    """Last value of each 'name = number' line."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def seconds(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", word.lower())
    if not match:
        raise ValueError(f"cannot halve the step {word!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


INCLUDE = re.compile(r'(?im)^\.include\s+"?([^"\s]+)"?\s*$')


def inline(deck, folder):
    """The deck with each included file that holds a transient written out in place, its own
    relative includes made absolute, so that its steps can be halved too."""
    def expand(match):
        path = Path(match[1]) if Path(match[1]).is_absolute() else folder / match[1]
        if not path.is_file():
            return match[0]
        text = path.read_text()
        if not re.search(r"(?im)^\s*tran\s", text):
            return match[0]
        return INCLUDE.sub(lambda inner: f'.include "{(path.parent / inner[1]).resolve()}"', text)
    return INCLUDE.sub(expand, deck)


def halve_steps(deck):
    """The deck with every transient's largest step halved, or None when it has no transient."""
    if not re.search(r"(?im)^\s*tran\s", deck):
        return None
    if not TRAN.search(deck):
        raise ValueError("a transient gives no largest step to halve")
    return TRAN.sub(lambda match: f"{match[1]}{seconds(match[2]) / 2:.6g}", deck)


def tighten_reltol(deck):
    lines = deck.splitlines()
    return "\n".join(lines[:1] + [".option reltol=1e-4"] + lines[1:]) + "\n"


def start_up_folder(folder):
    for parent in [folder, *folder.parents]:
        if (parent / "spice" / ".spiceinit").is_file():
            return parent / "spice"
    raise ValueError(f"no sign-off start-up file above {folder}")


def rerun(folder, deck_name, text):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(start_up_folder(folder.resolve())))
    scratch = Path(tempfile.mkdtemp(prefix="convergence_"))
    try:
        for item in folder.iterdir():
            if item.is_file():
                shutil.copy(item, scratch / item.name)
        (scratch / deck_name).write_text(text)
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=scratch, capture_output=True, text=True,
                              env=environment)
        log = done.stdout + done.stderr
        if done.returncode != 0 or TROUBLE.search(log):
            raise RuntimeError(f"{folder}/{deck_name} failed when run again")
        return figures(log)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def run_name(folder):
    """BENCH/RUN for a folder of a sign-off's spec/ tree, else the folder as given."""
    parts = Path(folder).parts
    return "/".join(parts[parts.index("spec") + 1:]) if "spec" in parts[:-1] else str(folder)


def compare(folder):
    rows = []
    decks = sorted(folder.glob("*.sp"))
    if not decks:
        raise ValueError(f"{folder} holds no deck")
    for deck in decks:
        log = deck.with_suffix(".log")
        if not log.is_file():
            raise ValueError(f"{deck} has no log")
        base = figures(log.read_text(errors="replace"))
        if not base:
            raise ValueError(f"{log} printed no figure")
        text = deck.read_text()
        halved_deck = halve_steps(inline(text, folder))
        halved = rerun(folder, deck.name, halved_deck) if halved_deck else None
        tight = rerun(folder, deck.name, tighten_reltol(text))
        for name, value in base.items():
            if name not in tight or (halved is not None and name not in halved):
                raise ValueError(f"{deck}: {name} is missing from a rerun")
            changes = [abs(tight[name] - value)] + ([abs(halved[name] - value)] if halved else [])
            rows.append((run_name(folder), deck.stem, name, value, halved[name] if halved else None, tight[name],
                         max(changes)))
    return rows


def table(rows):
    lines = ["| Run | Deck | Figure | CI's settings | Halved step | reltol 1e-4 | Largest change |",
             "|---|---|---|---|---|---|---|"]
    for folder, deck, name, value, halved, tight, moved in rows:
        halved_text = "no transient" if halved is None else f"{halved:.7g}"
        lines.append(f"| {folder} | {deck} | {name} | {value:.7g} | {halved_text} | {tight:.7g} | {moved:.3g} |")
    return "\n".join(lines) + "\n"


def main(argv):
    jobs = 1
    if len(argv) > 2 and argv[1] == "--jobs":
        jobs = int(argv[2])
        argv = argv[:1] + argv[3:]
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            found = list(pool.map(compare, map(Path, argv[2:])))
        rows = [row for folder_rows in found for row in folder_rows]
    except (OSError, ValueError, RuntimeError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(table(rows))
    print(table(rows), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

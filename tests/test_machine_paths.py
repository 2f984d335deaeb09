"""No committed file holds a path of the machine that built it (xschem writes one into
every netlist; a doc or script can pick one up the same way)."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# A slash that starts a token and is followed by at least two path parts: /a/b. Text such as
# mA/um, I/O, T/290 or $PDK_ROOT/ihp-sg13g2 has a word character or $ before its slash.
ABSOLUTE = re.compile(r"(?<![\w.~$})\]>-])/[A-Za-z0-9_.+-]+/[A-Za-z0-9_.+-]")


# Paths that POSIX fixes on every machine, not paths of the one that built the file.
POSIX = re.compile(r"\A#!/usr/bin/env |/dev/null\b")


def absolute_paths(text):
    text = POSIX.sub(" ", text)
    return [m.group(0) for m in ABSOLUTE.finditer(text)]


def committed_text_files():
    res = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True)
    assert res.returncode == 0, "not a git checkout: the committed files cannot be listed"
    files = [ROOT / p for p in res.stdout.decode().split("\0") if p]
    assert files, "git lists no committed files"
    out = []
    for f in files:
        data = f.read_bytes()
        if b"\0" not in data:  # binary files (plots) hold no paths that a reader follows
            out.append((f, data.decode("utf-8", "replace")))
    return out


@pytest.mark.parametrize("text", [
    "** sch_path: /home/x/proj/xschem/input_stage.sch",
    'include "/usr/share/pdk/models.lib"',
    "cd /srv/build/cells",
    "echo\n#!/usr/bin/env bash",          # a shebang only counts on the first line
    "/dev/nullx/y",
])
def test_absolute_path_found(text):
    assert absolute_paths(text)


@pytest.mark.parametrize("text", [
    "** sch_path: xschem/input_stage.sch",
    "0.1 mA/um at VDS 0.5 V, I/O, F = 1 + (F_sim - 1) T/290",
    "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice",
    "see doc/input_stage.md",
    "#!/usr/bin/env bash\nmagic layout/devices.tcl </dev/null",
])
def test_relative_text_passes(text):
    assert not absolute_paths(text)


def test_committed_files_hold_no_absolute_path():
    me = Path(__file__).resolve()
    hits = [f"{f.relative_to(ROOT)}: {p}" for f, text in committed_text_files() if f != me
            for p in absolute_paths(text)]
    assert not hits, "absolute paths in committed files:\n" + "\n".join(hits)

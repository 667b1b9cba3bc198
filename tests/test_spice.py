import re
from pathlib import Path

import pytest

SPICE = sorted((Path(__file__).resolve().parent.parent / "spice").glob("*.spice"))
MULTIPLIER = re.compile(r"\bm=(\S+)")
MULT = re.compile(r"\bmult=(\S+)")
FET = re.compile(r"sky130_fd_pr__[np]fet_01v8\b")


def instance_lines(text):
    """Instance lines with continuations joined and inline comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        line = line.split(" $ ")[0].strip()
        if line.lower().startswith("x"):
            yield line


def bank_errors(text):
    """Banks drawn as m=N that would carry one unit's mismatch: N > 1 needs mult=N."""
    errors = []
    for line in instance_lines(text):
        count = MULTIPLIER.search(line)
        if not count or float(count.group(1)) == 1:
            continue
        mult = MULT.search(line)
        if not mult or float(mult.group(1)) != float(count.group(1)):
            errors.append(line.split()[0])
    return errors


def junction_errors(text):
    return [line.split()[0] for line in instance_lines(text)
            if FET.search(line) and not all(re.search(rf"\b{key}=", line) for key in ("ad", "as", "pd", "ps"))]


def test_bank_rule_catches_a_missing_or_wrong_mult():
    text = ("xa d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4\n"
            "xb d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 m=4\n"
            "xc t b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=2\n"
            "xd t b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1\n"
            "xe t b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ m=6 in a comment\n")
    assert bank_errors(text) == ["xb", "xc"]


def test_junction_rule_catches_a_missing_perimeter():
    text = ("xa d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6\n"
            "xb d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.3 as=0.3 pd=2.6\n")
    assert junction_errors(text) == ["xb"]


def test_every_block_is_read():
    assert len(SPICE) >= 9


@pytest.mark.parametrize("path", SPICE, ids=lambda path: path.name)
def test_banks_carry_their_mult(path):
    assert bank_errors(path.read_text()) == []


@pytest.mark.parametrize("path", SPICE, ids=lambda path: path.name)
def test_transistors_carry_junctions(path):
    assert junction_errors(path.read_text()) == []

import os
import re
import shutil
import subprocess
import sys

import pytest

from measure import split

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def card(text, name):
    """Tokens of the one line whose element name is name (any case)."""
    found = [line.split() for line in text.splitlines()
             if line.split() and line.split()[0].lower() == name.lower()]
    assert len(found) == 1, f"{len(found)} lines named {name}"
    return found[0]


def quad_body(text):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt quad"))
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return lines[start:end + 1]


def test_hierarchical_split():
    text = case("split_hierarchical.spice")
    copy, done = split.split(text, 3)

    assert card(copy, "Vloop") == ["Vloop", "x3_LOOP", "x3_AMP", "dc", "0", "ac", "0"]
    assert "Vloop x3_LOOP x3_AMP dc 0 ac 0" in quad_body(copy)
    mint = card(copy, "x3_XMint")
    assert mint[1:6] == ["x3_INT", "x3_LOOP", "DET3", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in " ".join(mint)
    assert "ps='2*int((nf+2)/2) * (W/nf + 0.29)'" in " ".join(mint)
    assert done["devices"] == ["x3_XMint"]

    # the other pixels keep their loops, flattened with the extraction's names
    assert card(copy, "x1_XMint")[1:5] == ["x1_INT", "x1_AMP", "DET1", "VSS"]
    assert card(copy, "X4_XMint")[1:5] == ["X4_INT", "X4_AMP", "DET4", "VSS"]
    assert card(copy, "x2_XMcas")[1:5] == ["x2_AMP", "NREF", "x2_LOAD", "VSS"]
    assert card(copy, "Cx1_Cdet")[1:3] == ["DET1", "0"]
    assert not [line for line in quad_body(copy) if re.match(r"x\d\s", line, re.IGNORECASE)]

    # everything outside the quad as it was
    original = text.splitlines()
    start = original.index(quad_body(text)[0])
    assert copy.splitlines()[:start] == original[:start]
    assert copy.splitlines()[-5:] == original[-5:]


def test_flat_split_breaks_every_finger():
    text = case("split_flat.spice")
    copy, done = split.split(text, 2)

    source = card(copy, "Vloop")
    assert [node.lower() for node in source[1:3]] == ["x2_loop", "x2_amp"]
    assert source[3:] == ["dc", "0", "ac", "0"]
    assert card(copy, "X1")[1:5] == ["DET2", "x2_LOOP", "x2_int", "VSS"]
    assert card(copy, "X2")[1:5] == ["x2_INT", "x2_LOOP", "DET2", "VSS"]
    assert sorted(done["devices"]) == ["X1", "X2"]

    changed = [line for line in copy.splitlines() if line not in text.splitlines()]
    assert len(changed) == 3
    assert len(copy.splitlines()) == len(text.splitlines()) + 1


def test_flat_split_keeps_continuations():
    text = case("split_flat.spice")
    copy, _ = split.split(text, 1)
    assert card(copy, "X0")[1:5] == ["x1_INT", "x1_LOOP", "DET1", "VSS"]
    assert "+ as=0.29 ps=2.58 w=1 l=4" in copy.splitlines()
    assert card(copy, "X6")[2] == "x1_AMP"


def test_both_forms_give_the_same_break():
    for pixel in (1, 2, 3, 4):
        for name in ("split_hierarchical.spice", "split_flat.spice"):
            _, done = split.split(case(name), pixel)
            assert (done["plus"].lower(), done["minus"].lower()) == (f"x{pixel}_loop", f"x{pixel}_amp")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_split_copy_simulates_as_the_original(tmp_path):
    def operating_point(cells):
        folder = tmp_path / str(len(list(tmp_path.iterdir())))
        folder.mkdir()
        (folder / "cells.spice").write_text(cells)
        shutil.copy(os.path.join(CASES, "split_sim.sp"), folder)
        done = subprocess.run(["ngspice", "-b", "split_sim.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=60)
        assert done.returncode == 0, done.stderr
        return dict(re.findall(r"^(\S+) = (\S+)$", done.stdout, re.MULTILINE))

    text = case("split_sim.spice")
    before = operating_point(text)
    after = operating_point(split.split(text, 2)[0])
    assert len(before) == 5
    for name, value in before.items():
        assert float(after[name]) == pytest.approx(float(value), rel=1e-6, abs=1e-12)


def test_missing_mint_fails():
    text = case("split_flat.spice").replace("X0 x1_INT x1_AMP DET1 VSS sky130_fd_pr__nfet_01v8",
                                            "X0 x1_INT x1_AMP DET1 VDD sky130_fd_pr__pfet_01v8")
    with pytest.raises(split.SplitError, match="Mint of pixel 1 not found"):
        split.split(text, 1)


def test_missing_pixel_fails():
    text = re.sub(r"^X3 .*\n", "", case("split_flat.spice"), flags=re.MULTILINE)
    with pytest.raises(split.SplitError, match="pixel 3 not found"):
        split.split(text, 3)
    text = case("split_hierarchical.spice").replace(".subckt pixel ", ".subckt pixel_old ")
    with pytest.raises(split.SplitError, match="does not define"):
        split.split(text, 1)


def test_missing_quad_fails():
    with pytest.raises(split.SplitError, match="no .subckt quad"):
        split.split(case("split_no_quad.spice"), 1)


def test_candidates_not_parallel_fail():
    text = case("split_flat.spice").replace("X2 x2_INT x2_AMP DET2 VSS sky130_fd_pr__nfet_01v8 ",
                                            "X2 x2_INT x2_AMP DET2 VSS sky130_fd_pr__nfet_01v8_lvt ")
    with pytest.raises(split.SplitError, match="not parallel"):
        split.split(text, 2)


def test_garbled_file_fails():
    with pytest.raises(split.SplitError, match="line 3: unterminated quote"):
        split.split(case("split_garbled.spice"), 1)


@pytest.mark.parametrize("old, new", [
    ("* NGSPICE", "+ NGSPICE"),
    (".ends", "* .ends"),
    ("w=4 l=4", "w=(4 l=4"),
    ("C0 x1_AMP VSS 2.1f", "C0 x1_AMP"),
    ("X7 DET1 TGATE VSS VSS sky130_fd_pr__nfet_01v8", "X7 ad=1"),
    ("x1_INT RST_B1", "x1_INT\x00RST_B1"),
])
def test_garbled_netlist_fails(old, new):
    text = case("split_flat.spice")
    assert old in text
    with pytest.raises(split.SplitError):
        split.split(text.replace(old, new), 1)


def test_garbled_hierarchy_fails():
    text = case("split_hierarchical.spice").replace("x2 VDD VSS DET2 COL", "x2 VDD DET2 COL")
    with pytest.raises(split.SplitError, match="x2 has 10 nodes"):
        split.split(text, 1)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.split", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=30)


def test_command(tmp_path):
    copy = tmp_path / "quad.spice"
    done = run(os.path.join(CASES, "split_flat.spice"), str(copy), "--pixel", "4")
    assert done.returncode == 0, done.stderr
    assert card(copy.read_text(), "Vloop")[1:3] == ["x4_LOOP", "x4_AMP"]

    for name in ("split_no_quad.spice", "split_garbled.spice"):
        copy = tmp_path / name
        done = run(os.path.join(CASES, name), str(copy), "--pixel", "1")
        assert done.returncode == 1
        assert done.stderr.startswith("error: ")
        assert not copy.exists()


def test_tail_split_hierarchical():
    copy, done = split.split_tail(case("split_hierarchical.spice"))

    assert card(copy, "Vtail") == ["Vtail", "NREF", "NREF_BREAK", "dc", "0", "ac", "0"]
    assert card(copy, "XMref")[1:5] == ["NREF_BREAK", "VREF", "TAIL", "TAIL"]
    assert (done["plus"], done["minus"]) == ("NREF", "NREF_BREAK")


def test_tail_split_breaks_every_finger():
    copy, done = split.split_tail(case("split_tail_flat.spice"))

    assert card(copy, "Vtail") == ["Vtail", "X", "X_BREAK", "dc", "0", "ac", "0"]
    assert card(copy, "X1")[1:5] == ["X_BREAK", "VREF", "TAIL", "TAIL"]
    assert card(copy, "X2")[1:5] == ["TAIL", "VREF", "X_BREAK", "TAIL"]
    assert sorted(done["devices"]) == ["X1", "X2"]

    # the pixel input, the shunt and the wiring keep their nets
    assert card(copy, "X0")[1:5] == ["x1_AMP", "DET1", "TAIL", "TAIL"]
    assert card(copy, "X3")[1:5] == ["TAIL", "X", "VSS", "VSS"]
    assert card(copy, "C0")[1:3] == ["X", "TAIL"]


def test_tail_split_without_reference_input_fails():
    text = case("split_tail_flat.spice").replace(" VREF TAIL TAIL", " PBQ TAIL TAIL").replace(" VREF x TAIL", " PBQ x TAIL")
    with pytest.raises(split.SplitError, match="reference input"):
        split.split_tail(text)


def test_tail_split_with_fingers_on_different_outputs_fails():
    text = case("split_tail_flat.spice").replace("X2 TAIL VREF x TAIL", "X2 TAIL VREF Y TAIL")
    with pytest.raises(split.SplitError, match="not parallel"):
        split.split_tail(text)

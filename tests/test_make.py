import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def fresh_copy(folder):
    """The tracked files of the working tree, as a fresh clone would have them, without build/."""
    names = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True, capture_output=True).stdout
    for name in names.decode().split("\0"):
        if not name or not os.path.exists(os.path.join(ROOT, name)):
            continue
        target = os.path.join(folder, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, name), target)


def layout_before_bench(folder):
    """Whether `make -n column` draws the quad in Magic before it runs the column bench."""
    done = subprocess.run(["make", "-n", "column"], cwd=folder, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, HOME=str(folder / "home")))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    magic = [k for k, line in enumerate(lines) if "magic" in line and "layout/quad.tcl" in line]
    bench = [k for k, line in enumerate(lines) if "signoff sim signoff/column.toml column" in line]
    assert bench, done.stdout
    return bool(magic) and magic[0] < bench[0]


def test_column_target_builds_the_quad_layout(tmp_path):
    fresh_copy(tmp_path)
    assert not (tmp_path / "build").exists()
    assert layout_before_bench(tmp_path)


def test_column_target_without_the_layout_step_is_caught(tmp_path):
    fresh_copy(tmp_path)
    makefile = tmp_path / "Makefile"
    text = makefile.read_text()
    assert "column: deps netlists sequencer layout\n" in text
    makefile.write_text(text.replace("column: deps netlists sequencer layout\n", "column: deps netlists sequencer\n"))
    assert not layout_before_bench(tmp_path)

import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).parents[1]


def run_python(code, tmp_path):
    script = tmp_path / "script.py"
    script.write_text(textwrap.dedent(code))
    return subprocess.run([sys.executable, str(script)], cwd=ROOT, capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin:/usr/local/bin"})


def test_divider_and_an_altered_source(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.end\n")
    result = run_python(f"""
        from ristep.ngshared import Ngspice
        spice = Ngspice()
        spice.load("{deck}")
        spice.command("op")
        print(round(float(spice.vector("b")[0]), 6))
        spice.command("alter v1 dc=2")
        spice.command("op")
        print(round(float(spice.vector("b")[0]), 6))
    """, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["0.75", "1.5"]


def test_bad_command_and_missing_vector_raise(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 1\nr1 a 0 1k\n.end\n")
    result = run_python(f"""
        from ristep.ngshared import Ngspice, SharedError
        spice = Ngspice()
        spice.load("{deck}")
        spice.command("op")
        for action in (lambda: spice.command("print nosuchthing(a)"), lambda: spice.vector("nosuchnode")):
            try:
                action()
                print("no error")
            except SharedError as error:
                print("raised")
    """, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["raised", "raised"]

import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# a step of {vdd*level} at 1 ns into 1 kohm and 1 pF: 1 - exp(-1) of the step 1 ns later
SCRIPT = textwrap.dedent("""
    import sys
    from topsram8.session import Session, SessionError
    session = Session(sys.argv[1])
    session.load("* rc\\n.param vdd=1.2 level=0.5\\n"
                 "V1 IN 0 PWL(0 0 1n 0 1.01n {vdd*level})\\nR1 IN OUT 1k\\nC1 OUT 0 1p\\n.end\\n", "rc")
    for level in (0.5, 1.0):
        session.alter({"level": level})
        waves = session.transient(0.01, 3, 0.01, ["v(out)"], f"rc{level}")
        print(f"{level} {waves.at('out', 2.01e-9):.4f}")
    try:
        session.command("tran 1n")
    except SessionError:
        print("refused")
""")


def run(tmp_path):
    return subprocess.run([sys.executable, "-c", SCRIPT, str(tmp_path)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


def test_alterparam_and_reset_change_a_loaded_deck(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split()[0] == "0.5" and abs(float(lines[0].split()[1]) - 0.6 * 0.632) < 0.01
    assert lines[1].split()[0] == "1.0" and abs(float(lines[1].split()[1]) - 1.2 * 0.632) < 0.01


def test_an_ngspice_error_raises(tmp_path):
    assert run(tmp_path).stdout.splitlines()[-1] == "refused"

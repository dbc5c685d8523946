import importlib.util
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "op_check.py"
SPEC = importlib.util.spec_from_file_location("op_check", SCRIPT)
OP_CHECK = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(OP_CHECK)

CLEAN = """Circuit: * pd at fast_hot
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
Initial Transient Solution
--------------------------
Node                                   Voltage
"""
FELL_BACK = """Circuit: * pd at slow_cold
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Warning: source stepping failed
Transient op started
Transient op finished successfully
Initial Transient Solution
"""
NO_NODE = """Warning : Nodeset on non-existent node - xdut.xanalog.xcore.col_p, ignored
   Please check line .nodeset v(xdut.xanalog.xcore.col_p)=2.29
Circuit: * pd at tt
Initial Transient Solution
"""
FAILED = """Warning: source stepping failed
Transient op started
Error: Transient op failed, timestep too small
"""


def run(tmp_path, text, name="run.log"):
    if text is not None:
        (tmp_path / name).write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), name], cwd=tmp_path,
                          env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    return done.returncode, done.stdout


def test_clean_log_passes(tmp_path):
    assert run(tmp_path, CLEAN) == (0, "op_fallback = 0\n")


def test_fallback_fails(tmp_path):
    status, out = run(tmp_path, FELL_BACK)
    assert status != 0 and "=" not in out


def test_failed_fallback_fails(tmp_path):
    assert run(tmp_path, FAILED)[0] != 0


def test_log_without_transient_fails(tmp_path):
    assert run(tmp_path, "Circuit: * pd\n")[0] != 0


def test_missing_log_fails(tmp_path):
    assert run(tmp_path, None)[0] != 0


def test_nodeset_on_a_missing_node_fails(tmp_path):
    status, out = run(tmp_path, NO_NODE)
    assert status != 0 and "=" not in out
    assert "xdut.xanalog.xcore.col_p" in OP_CHECK.check(NO_NODE)


def test_check_names_the_cause():
    assert "fallback" in OP_CHECK.check(FELL_BACK)
    assert OP_CHECK.check(CLEAN) == ""

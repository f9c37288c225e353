"""Verilog models of the cells, run in Icarus with a bench from tests/cases/models."""
import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

MODELS = [
    ("cells/th22/vr_sh__th22_1.v", "tests/cases/models/tb_th22.v"),
]
# models that retarget writes from the source's, with the bench's cell renamed
BUILT = [
    ("build/vr_dh/verilog/vr_dh__th22_1.v", "tests/cases/models/tb_th22.v", "vr_sh__th22_1", "vr_dh__th22_1"),
]


def run_bench(model, bench, tmp_path):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be on PATH"
    exe = tmp_path / "sim.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(exe), os.path.join(ROOT, model),
                    os.path.join(ROOT, bench)], check=True)
    return subprocess.run([vvp, "-n", str(exe)], check=True, capture_output=True, text=True).stdout


def test_models_hold_state_and_start_at_x(tmp_path):
    for model, bench in MODELS:
        out = run_bench(model, bench, tmp_path)
        lines = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
        assert lines == ["PASS"], f"{model}: {out}"


def test_built_models_hold_state_and_start_at_x(tmp_path):
    for model, bench, source, cell in BUILT:
        path = os.path.join(ROOT, model)
        assert os.path.exists(path), f"{model} is not built; run make first"
        renamed = tmp_path / os.path.basename(bench)
        with open(os.path.join(ROOT, bench)) as f:
            renamed.write_text(f.read().replace(source, cell))
        out = run_bench(path, str(renamed), tmp_path)
        lines = [l for l in out.splitlines() if l.startswith(("PASS", "FAIL"))]
        assert lines == ["PASS"], f"{model}: {out}"


def test_bench_catches_a_model_that_starts_at_zero(tmp_path):
    """The same bench on a model with an initial value of 0 must fail."""
    model, bench = MODELS[0]
    with open(os.path.join(ROOT, model)) as f:
        text = f.read()
    bad = text.replace("output reg  Z\n", "output reg  Z = 1'b0\n")
    assert bad != text
    p = tmp_path / "bad_model.v"
    p.write_text(bad)
    out = run_bench(str(p), bench, tmp_path)
    assert "FAIL power-up" in out, out

import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("compare_codemap", os.path.join(ROOT, "layout", "compare_codemap.py"))
compare_codemap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_codemap)

PLAIN = {"rotation_i_deg": 1.9, "rotation_q_deg": -1.2, "full_scale_i_afr": 1.01, "full_scale_q_afr": 1.0}


def write_run(folder, figures, last="codemap: sweep_q done, 60 CPU-s, 61 s"):
    log = folder / "spec" / "codemap" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("codemap: corner tt, 1.8 V, 27.0 C\ncodemap: sweep_i done, 120 CPU-s, 122 s\n"
                   + "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()) + last + "\n")
    return str(folder)


def test_runs_within_the_tolerances_agree(tmp_path):
    print("checking two runs that agree")
    wired = dict(PLAIN, rotation_i_deg=2.15, full_scale_q_afr=0.992)
    plain_folder = write_run(tmp_path / "c", PLAIN)
    wired_folder = write_run(tmp_path / "rc", wired)
    assert compare_codemap.main(plain_folder, wired_folder) == 0


def test_a_rotation_or_scale_apart_fails(tmp_path):
    print("checking runs whose rotation and Q full scale differ")
    plain, _ = compare_codemap.read(write_run(tmp_path / "c", PLAIN))
    wired, _ = compare_codemap.read(write_run(tmp_path / "rc", dict(PLAIN, rotation_q_deg=-1.6,
                                                                    full_scale_q_afr=0.98)))
    _, failures = compare_codemap.compare(plain, wired)
    assert [failure.split()[0] for failure in failures] == ["rotation_q_deg", "full_scale_q_afr"]


def test_a_run_without_figures_fails(tmp_path, capsys):
    print("checking a refused run")
    plain_folder = write_run(tmp_path / "c", PLAIN)
    wired_folder = write_run(tmp_path / "rc", {}, last="codemap: sweep_i: the output conductance per unit came out")
    assert compare_codemap.main(plain_folder, wired_folder) == 1
    assert "RC run gave no figures: codemap: sweep_i" in capsys.readouterr().out
    assert compare_codemap.read(wired_folder)[0] == {"cpu_minutes": 2.0}
    assert compare_codemap.main(plain_folder, str(tmp_path / "missing")) == 1

from sicrx import frontend
from sicrx.frontend import LOGIC_NODE, Run, Segment, Setting


def deck(tmp_path, **options):
    setting = Setting(folder=str(tmp_path), header="header.spice", netlist="cells.spice", corner="tt",
                      supply=1.8, temperature=27.0, root=str(tmp_path))
    run = Run("check", [Segment("off", 100e-9, cycles=16)], folder=str(tmp_path))
    with open(frontend.write_deck(run, setting, **options)) as handle:
        return handle.read()


def test_transient_deck_uses_klu_and_the_logic_nodesets(tmp_path):
    text = deck(tmp_path, nodesets={"xcore.xlo.rst": 1.8, "xcore.xcn.halfn": 1.8})
    assert ".option klu" in text.splitlines()
    assert ".nodeset v(xcore.xlo.rst)=1.8" in text
    assert "tran 50p" in text


def test_operating_point_deck_keeps_the_default_solver(tmp_path):
    text = deck(tmp_path, operating_point=True)
    assert ".option klu" not in text
    assert "tran " not in text
    assert "print all > op.txt" in text
    assert (tmp_path / "op.sp").exists()


def test_only_logic_nodes_are_taken_from_the_operating_point():
    printed = "\n".join([
        "xcore.xlo.rst = 1.8000000000e+00",
        "xcore.xcn.halfn = 1.8000000000e+00",
        "xcore.xlo.xc1.a_27_47# = 1.8000000000e+00",
        "xcore.xvr.xcore.drive = 1.0672198542e+00",
        "vref = 4.4651077811e-01",
    ])
    assert dict(LOGIC_NODE.findall(printed)) == {"xcore.xlo.rst": "1.8000000000e+00",
                                                 "xcore.xcn.halfn": "1.8000000000e+00"}

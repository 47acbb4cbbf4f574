import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_netlists_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools" / "gen_netlists.py"), "--out", str(tmp_path)],
                   check=True)
    for name in ("ladder", "bank", "core"):
        assert (tmp_path / f"{name}.spice").read_text() == (ROOT / "analog" / f"{name}.spice").read_text()


def test_controller_include_matches_its_generator(tmp_path):
    (tmp_path / "benches").mkdir()
    subprocess.run([sys.executable, str(ROOT / "tools" / "gen_controller_inc.py")], cwd=tmp_path,
                   check=True)
    generated = (tmp_path / "benches" / "controller.inc").read_text()
    assert generated == (ROOT / "benches" / "controller.inc").read_text()


def test_bank_wires_the_fine_windows():
    sys.path.insert(0, str(ROOT / "tools"))
    import gen_netlists
    assert [gen_netlists.window_start(j) for j in (0, 1, 14, 15)] == [1, 13, 221, 233]
    assert gen_netlists.fine_tap(22, 15) == 255
    assert gen_netlists.coarse_tap(4) == 16 and gen_netlists.coarse_tap(18) == 240
    assert gen_netlists.coarse_tap(0) == 128 and gen_netlists.coarse_tap(22) == 128

"""The lane bench refuses to run on anything less than the whole transistor lane."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def copy_project(target, leave_out=()):
    for folder in ("benches", "lane", "pavdrive", "tools"):
        shutil.copytree(ROOT / folder, target / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    for name in leave_out:
        (target / name).unlink()
    return target / "benches" / "lane.py"


def signoff_run(bench, folder, netlist_text="* cells\n", extra=()):
    header = folder / "header.spice"
    header.write_text("* header\n")
    netlist = folder / "netlist.spice"
    netlist.write_text(netlist_text)
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="typical")
    return subprocess.run([sys.executable, str(bench), *extra], capture_output=True, text=True,
                          env=env, cwd=folder, timeout=120, check=False)


def no_figure(result):
    return not any("=" in line for line in (result.stdout + result.stderr).splitlines())


def test_missing_block_is_refused(tmp_path):
    bench = copy_project(tmp_path / "project", leave_out=["lane/outstage.sp"])
    result = signoff_run(bench, tmp_path)
    assert result.returncode != 0
    assert "outstage.sp" in result.stderr
    assert no_figure(result)


def test_missing_far_end_is_refused(tmp_path):
    bench = copy_project(tmp_path / "project", leave_out=["benches/farend.sp"])
    result = signoff_run(bench, tmp_path)
    assert result.returncode != 0
    assert "farend.sp" in result.stderr
    assert no_figure(result)


def test_stand_in_is_refused_under_signoff(tmp_path):
    bench = copy_project(tmp_path / "project")
    result = signoff_run(bench, tmp_path, extra=["--behavioural", "outstage"])
    assert result.returncode != 0
    assert "stand-in" in result.stderr
    assert no_figure(result)


def test_lost_device_is_refused(tmp_path):
    bench = copy_project(tmp_path / "project")
    result = signoff_run(bench, tmp_path, netlist_text="N1 - pfet IS MISSING !!!!\n")
    assert result.returncode != 0
    assert "IS MISSING" in result.stderr
    assert no_figure(result)


def test_hand_codes_are_refused_under_signoff(tmp_path):
    bench = copy_project(tmp_path / "project")
    result = signoff_run(bench, tmp_path)
    assert result.returncode != 0
    assert "model.py --lane" in result.stderr
    assert no_figure(result)


def test_codes_outside_their_width_are_refused():
    sys.path.insert(0, str(ROOT / "benches"))
    import lane

    good = dict(lane.HAND_CODES)
    lane.check_codes(good)
    for name, value in (("tap", 16), ("mod", 64), ("dcci", -1), ("bias", 1.5)):
        codes = dict(good, **{name: value})
        try:
            lane.check_codes(codes)
        except lane.BenchError as error:
            assert name in str(error)
        else:
            raise AssertionError(f"{name} {value} was accepted")
    try:
        lane.check_codes({key: value for key, value in good.items() if key != "tap"})
    except lane.BenchError:
        pass
    else:
        raise AssertionError("a missing code was accepted")

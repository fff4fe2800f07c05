import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def environment(tmp_path):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    bin_folder = str(Path(sys.executable).parent)
    return dict(os.environ, PDK="nokit", HOME=str(home), PATH=f"{bin_folder}:{os.environ['PATH']}")


def test_makefile_exports_its_own_kit(tmp_path):
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "--eval", "kit: ; @echo $$PDK", "kit"],
                          env=environment(tmp_path), capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "ihp-sg13g2"


def test_netlist_target_builds_for_the_kit_with_another_pdk_set(tmp_path):
    project = tmp_path / "project"
    for folder in ("athwartcap", "xschem", "design"):
        shutil.copytree(ROOT / folder, project / folder)
    (project / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "cascode_driver.limits.toml", project / "signoff")
    shutil.copy(ROOT / "Makefile", project)
    done = subprocess.run(["make", "-C", str(project), "netlist", f"PYTHON={sys.executable}"],
                          env=environment(tmp_path), capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = (project / "build" / "cascode_driver.spice").read_text()
    assert " sg13_hv_nmos " in netlist and " cap_cmim " in netlist and " rppd " in netlist

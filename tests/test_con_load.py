import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from novolt import characterise
from novolt.spice import direct

CASES = Path(__file__).parent / "cases"
LIBRARY = Path("build/lib/tt/novolt_R_tt.lib")
SN_LOAD_FF = 2.88
# The path bound of the specification
PATH_SHARE = 0.10


@pytest.fixture(scope="module")
def context():
    return characterise.Context("build")


def sta_arrival(tmp_path, con_load_ff):
    """OpenSTA's SN arrival in ps through the written library, from the JSON path report."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) must be on PATH")
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; novolt build writes it")
    script = tmp_path / f"arrival_{con_load_ff:g}.tcl"
    script.write_text(f"set library {LIBRARY.resolve()}\nset netlist {(CASES / 'fax1_con_load.v').resolve()}\n"
                      f"set con_load_ff {con_load_ff}\nset sn_load_ff {SN_LOAD_FF}\n"
                      f"source {(CASES / 'sum_arrival.tcl').resolve()}\n")
    run = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    report = json.loads(run.stdout[run.stdout.index("{"):])
    path, = report["checks"]
    last = path["source_path"][-1]
    assert last["pin"] == "SN"
    return last["arrival"] / 1e-12


def ngspice_arrival(context, con_load_ff):
    extra = f"\ncextra_con {direct.node('CON')} 0 {con_load_ff * 1e-15:.9g}"
    found = direct.arc_point(context.session, "FAx1_ASAP7_75t_R", "CI", "SN", True, 20.0, SN_LOAD_FF, {"A": 1, "B": 0},
                             Path("build/kit/cells"), context.cache, options=direct.SHUNT + extra)
    assert found["edge"] == "rise"
    return found["cell_rise"]


def test_extra_load_on_con_reaches_the_sum_arrival_in_opensta(context, tmp_path):
    bare, loaded = sta_arrival(tmp_path, 0.0), sta_arrival(tmp_path, 5.0)
    reference = ngspice_arrival(context, 5.0)
    assert abs(loaded - reference) <= PATH_SHARE * reference, (loaded, reference)

    # About 10 ps for each fF on CON, so most of 50 ps must show in OpenSTA too.
    assert reference - ngspice_arrival(context, 0.0) > 30.0
    assert loaded - bare > 30.0


def test_a_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "LIBRARY", tmp_path / "none.lib")
    with pytest.raises(pytest.fail.Exception, match="none.lib is missing"):
        sta_arrival(tmp_path, 5.0)

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.blocks import crossings

ROOT = crossings.ROOT
WORKING_Q = ["q_choke_dm", "q_out_primary_dm", "q_out_secondary", "q_in_primary", "q_in_secondary_dm", "q_trap_cm"]
INFORMATION = ["q_choke_cm", "q_out_primary_cm", "q_in_secondary_cm", "out_balun_il_db",
               "out_balun_zin_re_ohm", "out_balun_zin_im_ohm", "out_balun_rp_ohm", "out_balun_lp_nh"]
Q_TARGET = 10.0
Q_TOLERANCE = 0.02


def run_bench(folder, passives=None):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice"
    assert shutil.which("ngspice"), "ngspice is not on the path"
    assert (kit / ".spiceinit").is_file(), f"no ngspice start-up file in the kit at {kit}"
    assert (kit / "models/cornerCAP.lib").is_file(), f"no cornerCAP.lib in the kit at {kit}"

    shutil.copy(ROOT / "benches/blocks/passives.sp", folder)
    (folder / ".spiceinit").write_text(crossings.spiceinit(pdk_root))

    # A passives.spice beside the deck is found ahead of the one in top/.
    if passives is not None:
        (folder / "passives.spice").write_text(passives)

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "passives.sp"], cwd=folder, env=env, timeout=60,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice timed out on passives.sp")
    (folder / "ngspice.log").write_text(result.stdout)
    assert result.returncode == 0, f"ngspice exit {result.returncode}, log in {folder / 'ngspice.log'}"

    figures, errors = crossings.parse(result.stdout)
    assert errors == 0, f"{errors} error lines, log in {folder / 'ngspice.log'}"
    values = {}
    for name in WORKING_Q + INFORMATION:
        assert name in figures, f"{name} not printed"
        text, suspect = figures[name]
        assert not suspect, f"{name} printed after an error"
        try:
            value = float(text)
        except ValueError:
            pytest.fail(f"{name} reads '{text}'")
        assert math.isfinite(value), f"{name} reads '{text}'"
        values[name] = value
    return values


def off_target(values):
    return {name: values[name] for name in WORKING_Q if abs(values[name] / Q_TARGET - 1) > Q_TOLERANCE}


def test_working_mode_q(tmp_path):
    values = run_bench(tmp_path)
    assert off_target(values) == {}


# one half of a winding back at its old per-half resistance
FAULTS = {
    "choke": (r"^Rp wp tap \{.*\}$", "Rp wp tap {2*3.14159265*2.44e9*lhalf/10}", "q_choke_dm"),
    "output_primary": (r"^Ra wa vdd_pa \{.*\}$", "Ra wa vdd_pa {2*3.14159265*2.44e9*lprimary/(2*(1+khalf))/10}",
                       "q_out_primary_dm"),
    "input_secondary": (r"^Rb wb in_n \{.*\}$", "Rb wb in_n {2*3.14159265*2.44e9*lsecondary/(2*(1+khalf))/10}",
                        "q_in_secondary_dm"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_q_check_rejects_one_half_off(tmp_path, fault):
    pattern, line, figure = FAULTS[fault]
    text, count = re.subn(pattern, line, (ROOT / "top/passives.spice").read_text(), flags=re.M)
    assert count == 1, f"expected one line matching {pattern} in top/passives.spice, found {count}"

    values = run_bench(tmp_path, passives=text)
    assert figure in off_target(values)

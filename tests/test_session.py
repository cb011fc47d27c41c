# ============================================================================
# test_session.py  ngspice pipe-mode session on a small circuit
# ============================================================================
import numpy as np
import pytest

import munas_sim as sim

RC = """* rc
v1 in 0 pulse(0 1 0 1n 1n 50n 100n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
.endc
.end
"""


def test_runs_share_one_circuit_and_write_their_files(tmp_path):
    with sim.Session(RC, tmp_path, "rc") as session:
        session.command("tran 0.1n 20n", "wrdata first.txt v(out)", "destroy all")
        session.command("alter r1 2k", "tran 0.1n 20n", "wrdata second.txt v(out)")
    first = np.loadtxt(tmp_path / "first.txt")
    second = np.loadtxt(tmp_path / "second.txt")

    # a 1 ns ramp into 1 ns, then into 2 ns after the alter
    def at(data):
        return np.interp(3e-9, data[:, 0], data[:, 1])

    assert at(first) == pytest.approx(1 - (np.e - 1) * np.exp(-3.0), abs=0.02)
    assert at(second) == pytest.approx(1 - 2 * (np.exp(0.5) - 1) * np.exp(-1.5), abs=0.02)
    assert session.cpu is not None and session.cpu >= 0.0
    assert (tmp_path / "rc.log").read_text().count("No. of Data Rows") == 2


def test_an_ngspice_error_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        with sim.Session(RC, tmp_path, "rc") as session:
            session.command("tran 0.1n 5n", "alter rnowhere 2k")

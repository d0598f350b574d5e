import pytest

from benchlib import ngspice

LOG = """Circuit: calibrate
raw_gm1 = 4.9e-05
raw_ids2 = 5.1e-06
note: meas raw_x failed!
raw_v_rtop      =  1.02e-01
raw_t_done = -1
"""


def test_reads_each_named_value():
    found = ngspice.values(LOG, ["raw_gm1", "raw_ids2", "raw_v_rtop", "raw_t_done"])
    assert found == {"raw_gm1": 4.9e-05, "raw_ids2": 5.1e-06, "raw_v_rtop": 0.102, "raw_t_done": -1.0}


def test_missing_value_fails():
    with pytest.raises(ngspice.SimulationError, match="raw_idd"):
        ngspice.values(LOG, ["raw_gm1", "raw_idd"])


def test_repeated_value_fails():
    with pytest.raises(ngspice.SimulationError, match="twice"):
        ngspice.values(LOG + "raw_gm1 = 1e-05\n", ["raw_gm1"])


def test_garbled_value_is_not_read():
    with pytest.raises(ngspice.SimulationError, match="raw_gm1"):
        ngspice.values("raw_gm1 = 4.9e-05x\n", ["raw_gm1"])


@pytest.mark.parametrize("line", ["Error: no such vector v(xdut.rtop)", "doAnalyses: TRAN:  Timestep too small; time = 1e-05",
                                  "Error on line 12 : x1 ... could not find a valid modelname"])
def test_fatal_lines_are_seen(line):
    assert ngspice.FATAL.search(f"ok\n{line}\nmore\n")

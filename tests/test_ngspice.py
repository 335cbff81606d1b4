import re

import pytest

from heimux import ngspice

CLEAN = """Circuit: heimux closed loop, run a
Initial Transient Solution
No. of Data Rows : 120412
Total analysis time (seconds) = 2551.2
"""


def test_clean_log_passes():
    ngspice.check_log(CLEAN, "run.log")


@pytest.mark.parametrize("line", [
    'doAnalyses: TRAN:  Timestep too small; time = 4.335e-10, timestep = 6.25e-24: trouble with node "ref_in"',
    "Error: measure  d  trig(TRIG) : bad syntax",
    "run simulation(s) aborted",
    "Warning: singular matrix:  check node xdut.xdiv.pre0",
])
def test_failure_lines_are_reported_whole(line):
    with pytest.raises(ngspice.SimulationError, match="reported '" + re.escape(line[:20])):
        ngspice.check_log(CLEAN + line + "\nNote: Simulation executed\n", "run.log")


def test_failure_on_the_last_line_without_newline():
    with pytest.raises(ngspice.SimulationError, match="in run.log$"):
        ngspice.check_log(CLEAN + "run simulation(s) aborted", "run.log")


def test_singular_matrix_inside_completed_gmin_stepping_passes():
    ngspice.check_log("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.x1.a#t\n\n"
                      "Note: Dynamic gmin stepping completed\n" + CLEAN, "run.log")


def test_two_singular_matrices_inside_completed_gmin_stepping_pass():
    ngspice.check_log("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node nlg9#di\n\n"
                      "Warning: singular matrix:  check node nlg6#t\n\n"
                      "Note: Dynamic gmin stepping completed\n" + CLEAN, "run.log")


def test_singular_matrix_ahead_of_completed_gmin_stepping_passes():
    ngspice.check_log("Using SPARSE 1.3 as Direct Linear Solver\nWarning: singular matrix:  check nodes n.x1.m#t "
                      "and vdd#branch\n\nNote: Starting dynamic gmin stepping\n"
                      "Note: Dynamic gmin stepping completed\n" + CLEAN, "run.log")


def test_singular_matrix_ahead_of_source_stepping_completed_after_failed_gmin_stepping_passes():
    ngspice.check_log("Warning: singular matrix:  check nodes n.xq90.npo#di and n.xq90.npo#t\n\n"
                      "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                      "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                      "Note: Starting source stepping\nNote: Source stepping completed\n" + CLEAN, "run.log")


def test_singular_matrix_inside_failed_gmin_stepping_then_completed_source_stepping_passes():
    ngspice.check_log("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check nodes n.x1.nsp1#t "
                      "and n.x1.nsn1#t\n\nWarning: Dynamic gmin stepping failed\n"
                      "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                      "Note: Starting source stepping\nNote: Source stepping completed\n" + CLEAN, "run.log")


def test_singular_matrix_inside_failed_gmin_stepping_then_failed_source_stepping_fails():
    with pytest.raises(ngspice.SimulationError, match="singular matrix"):
        ngspice.check_log("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n\n"
                          "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                          "Warning: source stepping failed\n" + CLEAN, "run.log")


def test_singular_matrix_ahead_of_failed_source_stepping_fails():
    with pytest.raises(ngspice.SimulationError, match="singular matrix"):
        ngspice.check_log("Warning: singular matrix:  check node a\n\nNote: Starting dynamic gmin stepping\n"
                          "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                          "Warning: source stepping failed\n" + CLEAN, "run.log")


def test_singular_matrix_ahead_of_failed_gmin_stepping_fails():
    with pytest.raises(ngspice.SimulationError, match="singular matrix"):
        ngspice.check_log("Warning: singular matrix:  check node a\n\nNote: Starting dynamic gmin stepping\n"
                          "Warning: Dynamic gmin stepping failed\n" + CLEAN, "run.log")


def test_singular_matrix_without_completed_stepping_fails():
    with pytest.raises(ngspice.SimulationError, match="singular matrix"):
        ngspice.check_log("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n"
                          "Warning: Dynamic gmin stepping failed\n" + CLEAN, "run.log")
    with pytest.raises(ngspice.SimulationError, match="singular matrix"):
        ngspice.check_log("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n"
                          "Warning: singular matrix:  check node b\nWarning: Dynamic gmin stepping failed\n"
                          + CLEAN, "run.log")
    with pytest.raises(ngspice.SimulationError, match="singular matrix"):
        ngspice.check_log(CLEAN + "Warning: singular matrix:  check node xdut.xdiv.pre0\n", "run.log")


def test_accepted_points_of_the_last_run():
    log = "Accepted timepoints = 114\nsomething\nAccepted timepoints   =  2290\n"
    assert ngspice.accepted_points(log) == 2290


def test_accepted_points_missing_fails():
    with pytest.raises(ngspice.SimulationError, match="accepted time points"):
        ngspice.accepted_points("Total elapsed time = 1.2\n")

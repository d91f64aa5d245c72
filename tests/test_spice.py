# ==============================================================================
# test_spice.py : fatal lines of an ngspice log
# ==============================================================================

from huiret import spice

SINGULAR = "Warning: singular matrix:  check node n.x1.xp.nsg13_lv_pmos#GP"


def test_clean_log_has_no_fatal_line():
    assert spice.fatal("Circuit: test\nNo. of Data Rows : 10\nx = 1\n") == []


def test_singular_matrix_outside_stepping_is_fatal():
    assert spice.fatal(f"Using KLU\n{SINGULAR}\nNote: Starting dynamic gmin stepping\n"
                       "Note: Dynamic gmin stepping completed\n") == [SINGULAR]


def test_singular_matrix_in_completed_stepping_is_forgiven():
    text = f"Note: Starting dynamic gmin stepping\n{SINGULAR}\nNote: Dynamic gmin stepping completed\n"
    assert spice.fatal(text) == []


def test_singular_matrix_in_failed_stepping_is_fatal():
    text = (f"Note: Starting dynamic gmin stepping\n{SINGULAR}\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting source stepping\nError: source stepping failed\n")
    assert SINGULAR in spice.fatal(text)


def test_singular_matrix_in_unfinished_stepping_is_fatal():
    assert spice.fatal(f"Note: Starting true gmin stepping\n{SINGULAR}\n") == [SINGULAR]


def test_other_fatal_lines_are_kept():
    text = "Error: no such vector q\nNote: Starting source stepping\nNote: Source stepping completed\n" \
           "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
    assert len(spice.fatal(text)) == 2


# ------------------------------------------------------------------------------
# Pauses of a transient by the control script
# ------------------------------------------------------------------------------

PAUSED = "5 : condition met: stop  when v(q) > 1.08\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"


def test_pause_is_forgiven():
    assert spice.fatal(PAUSED + "x = 1\n") == []


def test_interruption_without_pause_is_fatal():
    assert spice.fatal("Reference value :  1e-09\ntran simulation interrupted\n") == ["tran simulation interrupted"]


def test_pause_forgives_one_interruption_only():
    text = PAUSED + "Note: Starting dynamic gmin stepping\nsimulation interrupted\n"
    assert spice.fatal(text) == ["simulation interrupted"]

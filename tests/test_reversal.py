"""Co-simulation time reversals"""

from tauquad import bench


def test_step_back_between_decoder_inputs_is_accepted():
    assert bench.harmless_reversal(27.11e-9, 27.1088e-9)


def test_step_back_over_an_update_edge_is_refused():
    assert not bench.harmless_reversal(27.101e-9, 27.099e-9)


def test_long_step_back_is_refused():
    assert not bench.harmless_reversal(27.3e-9, 27.2e-9)


def test_reversal_reports_leave_the_log_and_other_errors_stay():
    log = ("Error: time reversal (2.711e-08->2.710880281e-08) in Icarus Shim VPI!\n"
           "Error: time reversal (2.7101e-08->2.7099e-08) in Icarus Shim VPI!\n"
           "Error: singular matrix\n")
    accepted, refused, rest = bench.reversals(log)
    assert accepted == [(2.711e-08, 2.710880281e-08)]
    assert refused == [(2.7101e-08, 2.7099e-08)]
    assert bench.FAILURES.findall(rest)

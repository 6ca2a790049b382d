"""Operating-point sweep log reader"""

from derelax import op_sweep

LOG = """\
op_point_begin -40
Note: Starting dynamic gmin stepping
op_point_result -40 2.3149 2.3149 1.1 1.1548 -8.9e-05
op_point_end
op_point_begin -35
op_point_result -35 2.2972 2.2972 1.1 1.1545 -8.9e-05
op_point_end
op_point_begin -30
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Transient op started
op_point_result -30 2.2794 2.2794 1.1 1.1542 -8.9e-05
op_point_end
op_point_begin -25
Note: Starting source stepping
op_point_result -25 2.26 2.26 1.1 x -8.9e-05
op_point_end
"""


def test_parse_groups_each_temperature():
    points = op_sweep.parse(LOG.splitlines())
    assert sorted(points) == [-40, -35, -30, -25]
    assert points[-40]["result"] == [2.3149, 2.3149, 1.1, 1.1548, -8.9e-05]


def test_classify_names_the_method():
    points = op_sweep.parse(LOG.splitlines())
    assert op_sweep.classify(points[-40]["notes"], points[-40]["result"]) == "dynamic gmin stepping"
    assert op_sweep.classify(points[-35]["notes"], points[-35]["result"]) == "direct"


def test_classify_fails_a_transient_fallback():
    points = op_sweep.parse(LOG.splitlines())
    assert op_sweep.classify(points[-30]["notes"], points[-30]["result"]).startswith("failed")


def test_classify_fails_a_garbled_result():
    points = op_sweep.parse(LOG.splitlines())
    assert points[-25]["result"] is None
    assert op_sweep.classify(points[-25]["notes"], points[-25]["result"]) == "failed"


def test_table_counts_missing_temperatures(capsys):
    points = op_sweep.parse(LOG.splitlines())
    failures = op_sweep.table("tt", points)
    assert failures == len(op_sweep.TEMPERATURES) - 2
    assert "| -35 | direct | 2.2972 |" in capsys.readouterr().out

"""Operating-point hints of drift_dc"""

import pytest

from derelax import nodesets


def write_points(folder, values):
    for side, listings in zip(nodesets.SIDES, values):
        for temperature, listing in zip(nodesets.TEMPERATURES, listings):
            (folder / f"op_{side}_{temperature:g}").write_text(listing)


def test_quadratic_passes_through_the_three_points():
    a, b, c = nodesets.quadratic([1.25, 1.0, 0.5])
    for temperature, value in zip(nodesets.TEMPERATURES, (1.25, 1.0, 0.5)):
        t = temperature - 27
        assert a + b * t + c * t * t == pytest.approx(value, abs=1e-12)


def test_nodesets_leave_out_core_and_device_nodes(tmp_path):
    listing = "xbias.nt = {}\nxcore.a_1_2 = 1\n@m.x1[id] = 3\nv(vdda)#branch = 4\n"
    write_points(tmp_path, [[listing.format(value) for value in (0.4, 0.5, 0.7)],
                            [listing.format(value) for value in (0.6, 0.5, 0.3)]])
    lines = nodesets.nodesets(tmp_path)
    assert len(lines) == 1 and lines[0].startswith(".nodeset v(xbias.nt)={side < 0 ? (")


def test_nodesets_refuse_a_node_missing_on_one_side(tmp_path):
    write_points(tmp_path, [["n1 = 1\nn2 = 2\n"] * 3, ["n1 = 1\n", "n1 = 1\nn2 = 2\n", "n1 = 1\nn2 = 2\n"]])
    with pytest.raises(nodesets.NodesetError):
        nodesets.nodesets(tmp_path)

import pytest

from tiaro.studies import headroom

LOG = """divider latch stack from its replica
vdd = 1.200000e+00
vck = 1.030000e+00
nref = 4.400000e-01
pbias = 2.860000e-01
rout = 1.019500e+00
rsrc = 3.680000e-01
rtail = 2.490000e-01
"""


def test_reads_each_node():
    found = headroom.read(LOG, "case")
    assert found.swing == pytest.approx(0.361)
    assert found.data_v == pytest.approx(1.2 - 0.361 - 0.368)
    assert found.clock_v == pytest.approx(0.368 - 0.249)
    assert found.crossing_v == pytest.approx(1.03 - 0.249)


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("rout = 1.019500e+00\n", ""), "'rout' printed 0 times"),
    (lambda text: text + "rtail = 2.490000e-01\n", "'rtail' printed 2 times"),
    (lambda text: text.replace("4.400000e-01", "4.4000x0e-01"), "'nref' is not a number"),
    (lambda text: text.replace("2.860000e-01", "-2.860000e-01"), "'pbias' is not a positive number"),
    (lambda text: "", "printed 0 times"),
])
def test_bad_log_fails(edit, says):
    with pytest.raises(headroom.StudyError, match=says):
        headroom.read(edit(LOG), "case")


def test_table_keeps_the_conditions_in_order():
    first = headroom.read(LOG, "case")
    second = headroom.read(LOG.replace("1.019500e+00", "1.040000e+00"), "case")
    text = headroom.table({"tt": first, "ss_hot": second})
    rows = [line.split()[0] for line in text.splitlines() if line.split()[0] in ("tt", "ss_hot")]
    assert rows == ["tt", "ss_hot"]
    assert "0.361" in text and "0.320" in text

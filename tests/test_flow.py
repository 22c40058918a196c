import pytest

from flow.run import ReportError, check_annotation, parse_route_violations, parse_worst_slack, read

TIMING = """\
drivers without a load: 101
Found 101 unannotated drivers.
 _1768_/SUM
Found 0 partially unannotated drivers.
worst slack max 103.5320
worst slack min 0.2094
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 35.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """\
  violation type: Short
    srcs: net12 net40
    bbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer met1
  violation type: Metal Spacing
    srcs: net7 _0321_
    bbox = ( 20.0, 8.0 ) - ( 20.1, 8.2 ) on Layer met2
"""


def test_slacks():
    assert parse_worst_slack(TIMING, "max") == pytest.approx(103.532)
    assert parse_worst_slack(TIMING, "min") == pytest.approx(0.2094)


def test_negative_slack():
    assert parse_worst_slack("worst slack min -0.0312\n", "min") == pytest.approx(-0.0312)


@pytest.mark.parametrize("text", ["", "worst slack max\n", "worst slack min abc\n", "worst slack min INF\n",
                                  "worst slack min 0.1\nworst slack min 0.2\n"])
def test_slack_missing_or_garbled(text):
    with pytest.raises(ReportError):
        parse_worst_slack(text, "min")


def test_annotation():
    check_annotation(TIMING)


@pytest.mark.parametrize("text", ["", TIMING.replace("Found 101 unannotated", "Found 1287 unannotated"),
                                  TIMING.replace("Found 0 partially", "Found 3 partially"),
                                  TIMING.replace("drivers without a load: 101\n", "")])
def test_annotation_incomplete(text):
    with pytest.raises(ReportError):
        check_annotation(text)


def test_route_violations():
    assert parse_route_violations(DRC_REPORT, ROUTE_LOG) == 2


def test_route_clean():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] Complete detail routing.\n"
    assert parse_route_violations("", log) == 0


@pytest.mark.parametrize("report, log", [
    ("", ""),
    ("", "[INFO DRT-0199]   Number of violations = 0.\n"),
    ("", "[INFO DRT-0198] Complete detail routing.\n"),
    ("", ROUTE_LOG),
    (DRC_REPORT, ROUTE_LOG.replace("= 2.", "= two.")),
])
def test_route_missing_or_garbled(report, log):
    with pytest.raises(ReportError):
        parse_route_violations(report, log)


def test_missing_report(tmp_path):
    with pytest.raises(ReportError):
        read(tmp_path / "5_route_drc.rpt")

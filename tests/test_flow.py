# ------------------------------------------------------------------------------
# test_flow.py  ·  reading the flow's reports
# ------------------------------------------------------------------------------

import json

import pytest

import flow

FINAL = {
    "finish__timing__setup__ws": 45.0577,
    "finish__timing__hold__ws": 0.108905,
    "finish__timing__setup__ws__corner:slow": 45.0577,
    "finish__timing__hold__ws__corner:slow": 0.337822,
    "finish__timing__setup__ws__corner:fast": 47.925,
    "finish__timing__hold__ws__corner:fast": 0.108905,
}
ROUTE = {
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
}


def power_table(corner, internal, switching, leakage, total):
    return (f"Corner: {corner}\n"
            "Group                  Internal  Switching    Leakage      Total\n"
            "                          Power      Power      Power      Power (Watts)\n"
            "----------------------------------------------------------------\n"
            "Sequential             2.67e-05   2.21e-06   1.12e-07   2.90e-05  35.5%\n"
            "----------------------------------------------------------------\n"
            f"Total                  {internal}   {switching}   {leakage}   {total} 100.0%\n"
            "                          58.3%      41.0%       0.7%\n")


PATH = ("\n==========================================================================\n"
        "finish report_checks -path_delay min\n"
        "--------------------------------------------------------------------------\n"
        "Path Type: min\n"
        "Corner: fast\n"
        "Total                  9.99e-05   9.99e-05   9.99e-05   3.00e-04 100.0%\n")

REPORT = (PATH
          + "\n==========================================================================\n"
          "finish report_power\n"
          "--------------------------------------------------------------------------\n"
          + power_table("slow", "4.76e-05", "3.35e-05", "5.54e-07", "8.17e-05")
          + power_table("fast", "7.39e-05", "5.02e-05", "3.44e-07", "1.24e-04")
          + "\n==========================================================================\n"
          "finish worst slack of each corner\n"
          "Corner: slow\n")


def make_work(tmp_path, final=FINAL, route=ROUTE, report=REPORT, drc=""):
    dirs = flow.stage_dirs(tmp_path)
    dirs["logs"].mkdir(parents=True)
    dirs["reports"].mkdir(parents=True)
    (dirs["logs"] / "6_report.json").write_text(json.dumps(final))
    (dirs["logs"] / "5_2_route.json").write_text(json.dumps(route))
    (dirs["reports"] / "6_finish.rpt").write_text(report)
    (dirs["reports"] / "5_route_drc.rpt").write_text(drc)
    return dirs


# ------------------------------------------------------------------------------
# Known figures
# ------------------------------------------------------------------------------

def test_known_figures_read_back(tmp_path):
    make_work(tmp_path)
    slacks, violations, corner, power = flow.read_figures(tmp_path)
    assert slacks == {"slow": (45.0577, 0.337822), "fast": (47.925, 0.108905)}
    assert violations == 0
    assert (corner, power) == ("fast", 1.24e-04)


def test_violations_add_antenna_nets(tmp_path):
    make_work(tmp_path, route={"detailedroute__route__drc_errors": 3,
                               "detailedroute__antenna__violating__nets": 2})
    assert flow.read_figures(tmp_path)[1] == 5


def test_printed_lines(tmp_path, capsys):
    make_work(tmp_path)
    assert flow.main(["--read", "--work", str(tmp_path)]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if "=" in line]
    assert figures == ["setup_slack_slow_ns = 45.0577", "hold_slack_slow_ns = 0.3378",
                       "setup_slack_fast_ns = 47.9250", "hold_slack_fast_ns = 0.1089",
                       "route_violations = 0", "logic_power_uw = 124"]


# ------------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["logs/6_report.json", "logs/5_2_route.json",
                                  "reports/6_finish.rpt", "reports/5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, capsys, name):
    kind, file = name.split("/")
    (make_work(tmp_path)[kind] / file).unlink()
    with pytest.raises(flow.FlowError):
        flow.read_figures(tmp_path)
    assert flow.main(["--read", "--work", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("key", sorted(FINAL))
def test_missing_slack_fails(tmp_path, key):
    make_work(tmp_path, final={name: value for name, value in FINAL.items() if name != key})
    with pytest.raises(flow.FlowError):
        flow.read_figures(tmp_path)


@pytest.mark.parametrize("value", ["0.3", None, True, float("nan"), float("inf"), [0.3]])
def test_garbled_slack_fails(tmp_path, value):
    make_work(tmp_path, final={**FINAL, "finish__timing__hold__ws__corner:slow": value})
    with pytest.raises(flow.FlowError):
        flow.read_figures(tmp_path)


@pytest.mark.parametrize("value", [-1, 2.5, "0", None])
def test_garbled_violation_count_fails(tmp_path, value):
    make_work(tmp_path, route={**ROUTE, "detailedroute__route__drc_errors": value})
    with pytest.raises(flow.FlowError):
        flow.read_figures(tmp_path)


def test_unreadable_metrics_fail(tmp_path):
    dirs = make_work(tmp_path)
    (dirs["logs"] / "6_report.json").write_text('{"finish__timing__setup__ws": ')
    with pytest.raises(flow.FlowError):
        flow.read_figures(tmp_path)


@pytest.mark.parametrize("line", [
    "Total                  4.76e-05   3.35e-05   5.54e-07   x 100.0%",
    "Total                  4.76e-05   3.35e-05   8.17e-05 100.0%",
    "Total                  4.76e-05   3.35e-05   5.54e-07   9.99e-05 100.0%",
    "Total                  4.76e-05   3.35e-05   5.54e-07   8.17e-05",
])
def test_garbled_power_total_fails(line):
    report = REPORT.replace(
        "Total                  4.76e-05   3.35e-05   5.54e-07   8.17e-05 100.0%", line)
    assert report != REPORT
    with pytest.raises(flow.FlowError):
        flow.corner_power(report, "6_finish.rpt")


def test_missing_corner_power_fails():
    report = REPORT.replace(power_table("fast", "7.39e-05", "5.02e-05", "3.44e-07", "1.24e-04"), "")
    with pytest.raises(flow.FlowError):
        flow.corner_power(report, "6_finish.rpt")


def test_missing_power_section_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_power(REPORT.replace("finish report_power", "finish report_area"), "6_finish.rpt")


def test_repeated_corner_power_fails():
    fast = power_table("fast", "7.39e-05", "5.02e-05", "3.44e-07", "1.24e-04")
    report = REPORT.replace(fast, fast + power_table("slow", "1e-05", "1e-05", "0", "2e-05"))
    with pytest.raises(flow.FlowError):
        flow.corner_power(report, "6_finish.rpt")


# ------------------------------------------------------------------------------
# Worst of the corners
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("powers, expected", [
    ({"slow": 8.17e-05, "fast": 1.24e-04}, ("fast", 1.24e-04)),
    ({"slow": 1.24e-04, "fast": 8.17e-05}, ("slow", 1.24e-04)),
])
def test_worst_power_in_both_orders(powers, expected):
    assert flow.worst_power(powers) == expected


@pytest.mark.parametrize("slow_hold, fast_hold", [(0.337822, 0.108905), (0.108905, 0.337822)])
def test_corner_slacks_match_the_stock_worst(slow_hold, fast_hold):
    final = {**FINAL, "finish__timing__hold__ws__corner:slow": slow_hold,
             "finish__timing__hold__ws__corner:fast": fast_hold}
    slacks = flow.corner_slacks(final, "6_report.json")
    assert (slacks["slow"][1], slacks["fast"][1]) == (slow_hold, fast_hold)


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_corner_slacks_against_another_worst_fail(key):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks({**FINAL, key: FINAL[key] - 0.01}, "6_report.json")

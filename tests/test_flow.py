"""Routed sequencer figures"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import flow  # noqa: E402

TIMING = """\
OpenROAD 26Q2
flow: corner slow
Found 24 unannotated drivers.
 clkload0/X
Found 0 partially unannotated drivers.
flow: unannotated_drivers 0
flow: setup_slack -0.14410000294446945
flow: hold_slack 0.25039999186992645
Startpoint: staged[1]$_DFF_PN0_
"""

LAYOUT = """\
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
flow: routed_nets_checked 812
flow: unrouted_nets 0
flow: cells 771
Design area 25730 um^2 37% utilization.
flow: layout checked
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 93.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0180] Post processing.
"""

ROUTE_REPORT = """\
  violation type: Short
    srcs: net:net12 net:net40
    bbox = ( 10.2, 4.5 ) - ( 10.4, 4.7 ) on Layer Metal2
  violation type: Metal3.b
    srcs: net:net7
    bbox = ( 1.2, 3.5 ) - ( 1.4, 3.7 ) on Layer Metal3
"""


def test_slack_is_read_per_check():
    print("flow: setup and hold slack of a known session log")
    slacks = flow.parse_timing(TIMING, "slow")
    assert slacks["setup"] == pytest.approx(-0.1441, abs=1e-6)
    assert slacks["hold"] == pytest.approx(0.2504, abs=1e-6)


@pytest.mark.parametrize("broken", [
    TIMING.replace("flow: setup_slack -0.14410000294446945\n", ""),
    TIMING.replace("flow: hold_slack 0.25039999186992645", "flow: hold_slack 0.25.03"),
    TIMING.replace("flow: hold_slack 0.25039999186992645", "flow: hold_slack 1e+30"),
    TIMING.replace("flow: setup_slack -0.14410000294446945", "flow: setup_slack -inf"),
    TIMING + "flow: setup_slack 0.5\n",
    TIMING.replace("flow: unannotated_drivers 0", "flow: unannotated_drivers 3"),
    TIMING.replace("flow: unannotated_drivers 0\n", ""),
    TIMING.replace("flow: corner slow", "flow: corner fast"),
    "",
])
def test_broken_timing_log_fails(broken):
    print("flow: session log with a missing, garbled or unannotated figure")
    with pytest.raises(flow.FlowError):
        flow.parse_timing(broken, "slow")


@pytest.mark.parametrize("slacks, expected", [
    ({("slow", "setup"): -0.2, ("slow", "hold"): 0.1, ("fast", "setup"): 0.3, ("fast", "hold"): 0.05},
     (-0.2, ("slow", "setup"))),
    ({("slow", "setup"): 0.1, ("slow", "hold"): -0.2, ("fast", "setup"): 0.3, ("fast", "hold"): 0.05},
     (-0.2, ("slow", "hold"))),
    ({("slow", "setup"): 0.3, ("slow", "hold"): 0.05, ("fast", "setup"): -0.2, ("fast", "hold"): 0.1},
     (-0.2, ("fast", "setup"))),
    ({("slow", "setup"): 0.3, ("slow", "hold"): 0.1, ("fast", "setup"): 0.05, ("fast", "hold"): -0.2},
     (-0.2, ("fast", "hold"))),
])
def test_worst_slack_takes_the_lowest(slacks, expected):
    print("flow: worst of setup and hold at slow and fast, each in turn the lowest")
    assert flow.worst_slack(slacks) == expected


def test_worst_slack_without_figures_fails():
    print("flow: no slack to judge")
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


def test_layout_figures_are_read():
    print("flow: antenna, unrouted nets, cells and area of a known layout log")
    figures = flow.parse_layout(LAYOUT.replace("Found 0 net", "Found 4 net").replace("unrouted_nets 0", "unrouted_nets 2"))
    assert figures == {"antenna_violations": 4, "unrouted_nets": 2, "nets": 812, "cells": 771, "area_um2": 25730.0}


@pytest.mark.parametrize("broken", [
    LAYOUT.replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
    LAYOUT.replace("flow: unrouted_nets 0", "flow: unrouted_nets two"),
    LAYOUT.replace("flow: unrouted_nets 0", "flow: unrouted_nets 1.5"),
    LAYOUT.replace("flow: layout checked\n", ""),
    LAYOUT.replace("flow: cells 771", "flow: cells 0"),
    LAYOUT + "[INFO ANT-0002] Found 3 net violations.\n",
    "",
])
def test_broken_layout_log_fails(broken):
    print("flow: layout log with a missing or garbled figure")
    with pytest.raises(flow.FlowError):
        flow.parse_layout(broken)


def test_route_count_matches_report():
    print("flow: last router count against its report")
    assert flow.parse_route(ROUTE_LOG, ROUTE_REPORT) == 2
    clean = ROUTE_LOG.replace("= 2.", "= 0.")
    assert flow.parse_route(clean, "") == 0


@pytest.mark.parametrize("log, report", [
    (ROUTE_LOG, ""),
    (ROUTE_LOG.replace("= 2.", "= 0."), ROUTE_REPORT),
    (ROUTE_LOG.replace("[INFO DRT-0180] Post processing.\n", ""), ROUTE_REPORT),
    (ROUTE_LOG.replace("= 2.", "= two."), ROUTE_REPORT),
    ("[INFO DRT-0180] Post processing.\n", ""),
    (ROUTE_LOG, ROUTE_REPORT + "garbage line\n"),
])
def test_broken_route_results_fail(log, report):
    print("flow: router log and report that disagree or cannot be read")
    with pytest.raises(flow.FlowError):
        flow.parse_route(log, report)


def _fake_work(tmp_path):
    work = tmp_path / "work"
    results = work / "results" / flow.STAGE
    results.mkdir(parents=True)
    (work / "logs" / flow.STAGE).mkdir(parents=True)
    (work / "reports" / flow.STAGE).mkdir(parents=True)
    for name in ("6_final.odb", "6_final.spef"):
        (results / name).write_text("x\n")
    (work / "logs" / flow.STAGE / "5_2_route.log").write_text(ROUTE_LOG)
    (work / "reports" / flow.STAGE / "5_route_drc.rpt").write_text(ROUTE_REPORT)
    return work


def test_missing_flow_result_fails(tmp_path):
    print("flow: no routed database")
    work = _fake_work(tmp_path)
    (work / "results" / flow.STAGE / "6_final.odb").unlink()
    with pytest.raises(flow.FlowError, match="make flow"):
        flow.measure(tmp_path, work)


def test_stale_flow_result_fails(tmp_path):
    print("flow: routed database older than the RTL")
    work = _fake_work(tmp_path)
    for name in ("6_final.odb", "6_final.spef"):
        os.utime(work / "results" / flow.STAGE / name, (0, 0))
    with pytest.raises(flow.FlowError, match="older"):
        flow.measure(tmp_path, work)


def test_missing_tool_fails(tmp_path, monkeypatch):
    print("flow: no openroad on PATH")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(flow.FlowError, match="openroad is not on PATH"):
        flow.run_session("exit\n", tmp_path, "probe")


def test_main_without_run_folder_fails(monkeypatch):
    print("flow: no SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1


SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "sf_sequencer"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 clk
*2 net7

*D_NET *2 0.0025

*CONN
*I *10:Q O *L 0.0015
*I *11:D I *L 0.0016

*CAP
1 *10:Q 0.001
2 *2:1 *1:3 0.0005
3 *11:D 1e-03

*RES
1 *10:Q *2:1 12.5
2 *2:1 *11:D 7.25

*END
"""


def _spef_values(text, section):
    values = []
    for line in text.split(f"\n{section}\n", 1)[1].splitlines():
        if line.startswith("*"):
            break
        if line.strip():
            values.append(float(line.split()[-1]))
    return values


def test_spef_capacitance_is_scaled():
    print("flow: routed capacitance of a known SPEF times 1.12, resistance and pin loads kept")
    text, scaled = flow.scale_spef(SPEF, 1.12)
    assert scaled == 3
    assert _spef_values(text, "*CAP") == pytest.approx([0.00112, 0.00056, 0.00112])
    assert _spef_values(text, "*RES") == [12.5, 7.25]
    assert "*D_NET *2 0.0028\n" in text
    assert "*I *10:Q O *L 0.0015" in text


def test_corners_scale_their_own_way(tmp_path):
    print("flow: slow copy scaled up, fast copy scaled down")
    spef = tmp_path / "6_final.spef"
    spef.write_text(SPEF)
    slow = flow.corner_spef(spef, "slow", tmp_path).read_text()
    fast = flow.corner_spef(spef, "fast", tmp_path).read_text()
    assert _spef_values(slow, "*CAP")[0] == pytest.approx(0.00112)
    assert _spef_values(fast, "*CAP")[0] == pytest.approx(0.00088)
    assert spef.read_text() == SPEF


@pytest.mark.parametrize("broken, factor", [
    (SPEF.replace("2 *2:1 *1:3 0.0005", "2 *2:1 *1:3 0.0004:0.0005:0.0006"), 1.12),
    (SPEF.replace("3 *11:D 1e-03", "3 *11:D"), 1.12),
    (SPEF.replace("*D_NET *2 0.0025", "*D_NET *2"), 1.12),
    (SPEF.replace("*D_NET", "*R_NET"), 1.12),
    (SPEF.split("*D_NET")[0], 1.12),
    (SPEF, 11.2),
    ("", 0.88),
])
def test_garbled_spef_fails(broken, factor):
    print("flow: SPEF with an unreadable capacitor, no nets or a wrong scale")
    with pytest.raises(flow.FlowError):
        flow.scale_spef(broken, factor)

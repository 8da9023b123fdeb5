"""Sequencer power parsing"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import power  # noqa: E402

REPORT = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.910302e-03 4.529794e-05 1.610848e-07 1.955762e-03  76.2%
Combinational        3.546290e-04 1.728101e-04 4.849246e-08 5.274876e-04  20.6%
Clock                3.843012e-05 4.335342e-05 1.576641e-09 8.178512e-05   3.2%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                2.303361e-03 2.614614e-04 2.111546e-07 2.565034e-03 100.0%
                            89.8%        10.2%         0.0%
"""

DECK_LOG = """\
No. of Data Rows : 4321
analog_w            =  1.234000e-03 from=  1.340000e-07 to=  3.940000e-07
analog_mw = 1.234000e+00
vdda_v = 1.200000e+00
Total analysis time (seconds) = 345.6
"""

# 1 ps units, a toggles every 1 ns from 0 to 10 ns, bus bit 1 stays high
VCD = """\
$date today $end
$timescale 1ps $end
$scope module bench $end
$scope module dut $end
$var wire 1 ! a $end
$var reg 2 " bus [1:0] $end
$var parameter 32 # WIDTH $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
b10 #
$end
#0
$dumpvars
0!
b10 "
$end
#1000
1!
#2000
0!
#3000
1!
#4000
0!
#5000
1!
b11 "
#6000
0!
#7000
1!
b10 "
#8000
0!
#9000
1!
#10000
0!
$dumpoff
x!
bx "
$end
"""


def test_report_total_is_read_in_milliwatts():
    print("power: summary table of a known report")
    assert power.parse_power_report(REPORT) == pytest.approx(2.565034, abs=1e-6)


@pytest.mark.parametrize("broken", [
    REPORT.replace("Total                2.3", "Sum                  2.3"),
    REPORT.replace("2.565034e-03 100.0%", "2.56503?e-03 100.0%"),
    REPORT.replace("(Watts)", "(mW)"),
    REPORT.replace("2.565034e-03 100.0%", "5.130068e-03 100.0%"),
    REPORT + "Total                1.0e-03 0 0 1.0e-03 100.0%\n",
    "",
])
def test_report_without_a_clean_total_fails(broken):
    print("power: report with a missing or garbled Total row")
    with pytest.raises(power.PowerError):
        power.parse_power_report(broken)


def test_deck_figure_is_read():
    print("power: analog_mw from a deck log")
    assert power.parse_figure(DECK_LOG, "analog_mw") == pytest.approx(1.234, abs=1e-9)


@pytest.mark.parametrize("log", [
    DECK_LOG.replace("analog_mw = 1.234000e+00\n", ""),
    DECK_LOG.replace("analog_mw = 1.234000e+00", "analog_mw = 1.2.34"),
    DECK_LOG.replace("analog_mw = 1.234000e+00", "analog_mw = nan"),
    DECK_LOG + "analog_mw = 2.468000e+00\n",
])
def test_missing_or_garbled_deck_figure_fails(log):
    print("power: deck log without one clean analog_mw")
    with pytest.raises(power.PowerError):
        power.parse_figure(log, "analog_mw")


def test_vcd_density_and_duty():
    print("power: activity of a known dump")
    activity, window = power.parse_vcd(VCD, "bench.dut")
    assert window == pytest.approx(10e-9)
    assert set(activity) == {"a", "bus[1]", "bus[0]"}
    assert activity["a"] == pytest.approx((1e9, 0.5))
    assert activity["bus[1]"] == pytest.approx((0.0, 1.0))
    assert activity["bus[0]"] == pytest.approx((2e8, 0.2))


@pytest.mark.parametrize("broken", [
    VCD.replace("$dumpoff\n", ""),
    VCD.replace("$timescale 1ps $end\n", ""),
    VCD.replace("#7000\n", "#7k00\n"),
    VCD.replace("#7000\n", "#700\n"),
    VCD.replace("#10000\n0!\n", "#10000\nx!\n"),
    VCD.replace("1!\nb11", "?!\nb11"),
    VCD.replace("$scope module dut $end", "$scope module other $end"),
])
def test_broken_vcd_fails(broken):
    print("power: missing or garbled dump")
    with pytest.raises(power.PowerError):
        power.parse_vcd(broken, "bench.dut")


def test_activity_is_given_per_clock():
    print("power: OpenSTA script states activity per 2 ns clock")
    activity = {"slot[0]": (5e8, 0.5), "slot[6]": (1e7, 0.25),
                "rst_n": (0.0, 1.0), "load": (0.0, 0.0), "sdi": (0.0, 0.0), "run": (0.0, 1.0)}
    script = power.sta_script("typ.lib", "net.v", activity, "power.rpt")
    assert "annotate {slot[0]} 1.000000 0.500000" in script
    assert "annotate {slot[6]} 0.020000 0.250000" in script
    assert "annotate {load}" not in script
    assert "[get_ports run] -activity 0 -duty 1" in script
    assert "[get_ports load] -activity 0 -duty 0" in script


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    print("power: no yosys on PATH")
    (tmp_path / "run.log").write_text(DECK_LOG)
    liberty = tmp_path / "pdk" / power.LIBERTY
    liberty.parent.mkdir(parents=True)
    liberty.write_text("library (nokit) { }\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert power.main() == 1
    assert "yosys is not on PATH" in capsys.readouterr().err


def test_missing_analysis_time_fails(tmp_path, monkeypatch, capsys):
    print("power: run folder without the deck's analysis time")
    (tmp_path / "run.log").write_text(DECK_LOG.replace("Total analysis time (seconds) = 345.6\n", ""))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert power.main() == 1
    assert "no analysis time" in capsys.readouterr().err


def test_missing_deck_figure_fails(tmp_path, monkeypatch):
    print("power: run folder without analog_mw")
    (tmp_path / "run.log").write_text("ngspice done\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert power.main() == 1

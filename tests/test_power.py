"""Sequencer power parsing"""

import os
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

ANNOTATION = """\
Annotated 2812 pin activities.
vcd          2812
unannotated     0
Unannotated pins:
power: clk activity 1.00000e+09 0.500 clock
power: shift clock activity 0.00000e+00 0.000 vcd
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


def test_annotation_is_counted():
    print("power: annotation report of a known dump")
    assert power.parse_annotation(ANNOTATION) == 2812


@pytest.mark.parametrize("broken", [
    ANNOTATION.replace("unannotated     0", "unannotated     3").replace(
        "Unannotated pins:\n", "Unannotated pins:\n _341_/Y\n _342_/Y\n dut/tap\n"),
    ANNOTATION.replace("Unannotated pins:\n", "Unannotated pins:\n _341_/Y\n"),
    ANNOTATION.replace("unannotated     0", "unannotated     1"),
    ANNOTATION.replace("vcd          2812", "vcd          0"),
    ANNOTATION.replace("vcd          2812\n", ""),
    ANNOTATION.replace("unannotated     0\n", ""),
    ANNOTATION.replace("Unannotated pins:\n", ""),
    "",
])
def test_unannotated_or_garbled_dump_fails(broken):
    print("power: dump that leaves pins unannotated, or an unreadable report")
    with pytest.raises(power.PowerError):
        power.parse_annotation(broken)


def test_pin_activity_is_read():
    print("power: clock and shift-clock activity")
    assert power.parse_activity(ANNOTATION, "clk") == pytest.approx(1e9)
    assert power.parse_activity(ANNOTATION, "shift clock") == 0.0


@pytest.mark.parametrize("broken", [
    ANNOTATION.replace("0.00000e+00 0.000 vcd", "0.00000e+00 0.000 user"),
    ANNOTATION.replace("0.00000e+00 0.000 vcd", "0.0.0 0.000 vcd"),
    ANNOTATION.replace("power: shift clock activity 0.00000e+00 0.000 vcd\n", ""),
    ANNOTATION + "power: shift clock activity 1.00000e+06 0.500 vcd\n",
])
def test_garbled_pin_activity_fails(broken):
    print("power: shift-clock activity missing, garbled or not from the dump")
    with pytest.raises(power.PowerError):
        power.parse_activity(broken, "shift clock")


def test_activity_check_passes_a_clean_run():
    print("power: clock at 2 transitions per period, shift clock stopped")
    assert power.check_activity(ANNOTATION) == 2812


@pytest.mark.parametrize("broken", [
    ANNOTATION.replace("clk activity 1.00000e+09", "clk activity 5.00000e+08"),
    ANNOTATION.replace("clk activity 1.00000e+09", "clk activity 2.00000e+09"),
    ANNOTATION.replace("shift clock activity 0.00000e+00", "shift clock activity 1.00000e+06"),
])
def test_activity_check_fails_on_a_wrong_clock(broken):
    print("power: clock at half or twice its rate, or a shift clock that runs")
    with pytest.raises(power.PowerError):
        power.check_activity(broken)


def test_sta_script_reads_the_routed_design_and_dump():
    print("power: OpenSTA script reads netlist, parasitics and dump at typical")
    script = power.sta_script("typ.lib", "6_final.v", "6_final.spef", "activity.vcd", "power.rpt")
    lines = script.splitlines()
    assert lines.index("read_liberty typ.lib") < lines.index("link_design sf_sequencer")
    assert lines.index("set ::clock_tree_built 1") < lines.index(f"read_sdc {power.SDC}")
    assert "read_spef 6_final.spef" in lines
    assert 'puts "flow: unannotated_drivers $unannotated"' in lines
    assert "read_vcd -scope power_activity/dut activity.vcd" in lines
    assert "report_activity_annotation -report_unannotated" in lines
    assert lines.index("read_vcd -scope power_activity/dut activity.vcd") < lines.index(
        "report_power -digits 6 > power.rpt")


def _fake_results(tmp_path):
    results = tmp_path / "results"
    results.mkdir()
    for name in ("6_final.v", "6_final.spef"):
        (results / name).write_text("x\n")
    return results


def test_missing_routed_netlist_fails(tmp_path):
    print("power: no routed netlist")
    results = _fake_results(tmp_path)
    (results / "6_final.v").unlink()
    with pytest.raises(power.PowerError, match="make flow"):
        power.routed_design(results)


def test_stale_routed_netlist_fails(tmp_path):
    print("power: routed netlist older than the RTL")
    results = _fake_results(tmp_path)
    os.utime(results / "6_final.spef", (0, 0))
    with pytest.raises(power.PowerError, match="older"):
        power.routed_design(results)


def test_missing_tool_fails(tmp_path, monkeypatch):
    print("power: no iverilog on PATH")
    results = _fake_results(tmp_path)
    pdk = tmp_path / "pdk"
    for relative in (power.LIBERTY, *power.CELL_MODELS):
        (pdk / relative).parent.mkdir(parents=True, exist_ok=True)
        (pdk / relative).write_text("// nokit\n")
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    monkeypatch.setattr(power, "TAP_TABLE", tmp_path / "table.hex")
    (tmp_path / "table.hex").write_text("000\n")
    work = tmp_path / "work"
    work.mkdir()
    with pytest.raises(power.PowerError, match="iverilog is not on PATH"):
        power.sequencer_power(work, results)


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


# Liberty copy without duplicate default internal-power groups

LIBERTY = """\
library (nokit) {
  /* a comment with a brace { */
  cell (one_flop) {
    pin (CLK) {
      direction : "input";
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) { values ("1.0"); }
        fall_power (scalar) { values ("2.0"); }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (scalar) { values ("3.0"); }
        fall_power (scalar) { values ("4.0"); }
      }
      internal_power () {
        rise_power (scalar) { values ("1.0"); }
        fall_power (scalar) { values ("4.0"); }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        when : "CLK";
        rise_power (scalar) { values ("5.0"); }
      }
      internal_power () {
        rise_power (scalar) { values ("6.0"); }
      }
    }
    pin (Q) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        when : "D";
        rise_power (scalar) { values ("7.0"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) { values ("7.0"); }
      }
    }
  }
}
"""


def test_liberty_copy_drops_only_duplicate_defaults():
    print("power: Liberty copy drops the clock pin's default group, keeps D's own and the output's")
    text, removed = power.trim_liberty(LIBERTY)
    assert removed == 1
    assert 'values ("1.0")' in text and 'values ("4.0")' in text
    assert text.count("internal_power ()") == LIBERTY.count("internal_power ()") - 1
    assert 'values ("6.0")' in text
    assert text.count('values ("7.0")') == 2
    clock = text.split("pin (CLK)", 1)[1].split("pin (D)", 1)[0]
    assert clock.count("internal_power ()") == 2
    assert power.trim_liberty(text)[1] == 0


@pytest.mark.parametrize("broken", [
    LIBERTY.rsplit("}", 1)[0],
    LIBERTY + "}\n",
    LIBERTY.replace("pin (", "port ("),
    "",
])
def test_garbled_liberty_fails(broken):
    print("power: Liberty with unbalanced braces or no pin group")
    with pytest.raises(power.PowerError):
        power.trim_liberty(broken)


def test_liberty_copy_without_duplicates_fails(tmp_path):
    print("power: a Liberty with nothing to remove is not this kit's")
    source = tmp_path / "nokit.lib"
    source.write_text(power.trim_liberty(LIBERTY)[0])
    with pytest.raises(power.PowerError, match="no duplicate"):
        power.power_liberty(source, tmp_path)


# One flop, its clock running at 500 MHz with D, RESET_B, Q and Q_N held, so that only the
# clock pin's group "(!D * RESET_B * !Q * Q_N)" of sg13g2_dfrbp_1 applies: 0.0108187 pJ rising
# and 0.0107149 pJ falling at a 0.0186 ns slew, in the kit's typical Liberty.
FLOP_RISE_PJ = 0.0108187
FLOP_FALL_PJ = 0.0107149
FLOP_CLOCK_NS = 2.0
FLOP_CYCLES = 100

FLOP_NETLIST = """\
module one_flop (clk, d, rst_n, q, q_n);
  input clk, d, rst_n;
  output q, q_n;
  sg13g2_dfrbp_1 flop (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N(q_n));
endmodule
"""


def flop_dump():
    lines = ["$timescale 1ps $end", "$scope module bench $end", "$scope module dut $end"]
    lines += [f"$var wire 1 {code} {name} $end" for code, name in zip("abcde", ("clk", "d", "rst_n", "q", "q_n"))]
    lines += ["$upscope $end", "$upscope $end", "$enddefinitions $end", "#0", "$dumpvars",
              "0a", "0b", "1c", "0d", "1e", "$end"]
    half_ps = int(FLOP_CLOCK_NS * 500)
    for edge in range(2 * FLOP_CYCLES):
        lines += [f"#{(edge + 1) * half_ps}", "1a" if edge % 2 == 0 else "0a"]
    lines.append(f"#{(2 * FLOP_CYCLES + 1) * half_ps}")
    return "\n".join(lines) + "\n"


def flop_internal_uw(tmp_path, liberty):
    (tmp_path / "flop.v").write_text(FLOP_NETLIST)
    (tmp_path / "flop.vcd").write_text(flop_dump())
    (tmp_path / "flop.tcl").write_text(f"""\
read_liberty {liberty}
read_verilog flop.v
link_design one_flop
create_clock -name clk -period {FLOP_CLOCK_NS} [get_ports clk]
set_clock_transition 0.0186 [get_clocks clk]
read_vcd -scope bench/dut flop.vcd
report_power -instances [get_cells flop] -digits 6
""")
    text = power.run([power.require("sta"), "-no_init", "-exit", "flop.tcl"], tmp_path, "flop.log")
    rows = [line.split() for line in text.splitlines() if line.split()[-1:] == ["flop"]]
    assert len(rows) == 1, text
    return float(rows[0][0]) * 1e6


def test_flop_clock_energy_is_counted_once(tmp_path):
    print("power: one flop clocked at 500 MHz against its clock-pin energy in the Liberty tables")
    kit = power.kit_file(power.LIBERTY)
    text = kit.read_text(errors="replace")
    assert f'"{FLOP_RISE_PJ}, ' in text and f'"{FLOP_FALL_PJ}, ' in text
    expected_uw = (FLOP_RISE_PJ + FLOP_FALL_PJ) / FLOP_CLOCK_NS * 1e3
    copy = power.power_liberty(kit, tmp_path)
    trimmed_uw = flop_internal_uw(tmp_path, copy)
    untrimmed_uw = flop_internal_uw(tmp_path, kit)
    print(f"power: expected {expected_uw:.3f} uW, copy {trimmed_uw:.3f} uW, kit's Liberty {untrimmed_uw:.3f} uW")
    assert trimmed_uw == pytest.approx(expected_uw, rel=0.02)
    assert untrimmed_uw > 1.5 * expected_uw

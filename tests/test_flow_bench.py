import importlib.util
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# a cache beside the flow scripts would make the routed database look older than its sources
sys.dont_write_bytecode = True

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow_bench.py")
flow_bench = importlib.util.module_from_spec(spec)
sys.modules["flow_bench"] = flow_bench
spec.loader.exec_module(flow_bench)

DRC_REPORT = """violation type: Metal Spacing
\tsrcs: net:_02387_
\tbbox = (7.9920, 22.2050) - (8.0100, 22.2070) on Layer M3
violation type: Short
\tsrcs: net:a net:b
\tbbox = (1.0000, 2.0000) - (1.5000, 2.0200) on Layer M2
"""


def test_drc_markers_are_counted(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text(DRC_REPORT)
    assert flow_bench.count_drc(report) == 2
    report.write_text("")
    assert flow_bench.count_drc(report) == 0


def marker(rule, nets, box, layer="M2"):
    return (rule, layer, nets, box)


def test_only_markers_found_at_every_tiling_last():
    true_short = marker("Short", "net:a net:b", (1.0, 2.0, 1.5, 2.02))
    edge = marker("Metal Spacing", "net:c", (8.0, 3.0, 8.01, 3.02))
    runs = [[true_short, edge], [marker("Short", "net:a net:b", (1.1, 2.0, 1.4, 2.02))], [true_short]]
    assert flow_bench.lasting_markers(runs) == [true_short]
    assert flow_bench.lasting_markers([[edge], []]) == []
    assert flow_bench.lasting_markers([[true_short]]) == [true_short]
    moved = [marker("Short", "net:a net:b", (5.0, 5.0, 5.1, 5.1))]
    assert flow_bench.lasting_markers([[true_short], moved]) == []


def test_a_missing_or_garbled_drc_report_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError, match="cannot read"):
        flow_bench.count_drc(tmp_path / "absent.rpt")
    report = tmp_path / "drc.rpt"
    report.write_text("violation type: Short\n\tsrcs: net:a\n")
    with pytest.raises(flow_bench.FlowError, match="without sources or a box"):
        flow_bench.count_drc(report)
    report.write_text("something else entirely\n")
    with pytest.raises(flow_bench.FlowError, match="no marker"):
        flow_bench.count_drc(report)


def markers(overlaps, padding):
    def violations(count):
        return [{"shape": [], "sources": [{"type": "inst", "name": f"cell{k}"}]} for k in range(count)]
    return {"DPL": {"category": {"Overlap_failures": {"violations": violations(overlaps)},
                                 "Padding_failures": {"violations": violations(padding)}}}}


def test_placement_markers_are_counted(tmp_path):
    report = tmp_path / "placement.rpt"
    assert flow_bench.count_placement(report, failed=False) == 0
    report.write_text(json.dumps(markers(1, 2)))
    assert flow_bench.count_placement(report, failed=True) == 3


def test_placement_verdict_and_markers_must_agree(tmp_path):
    report = tmp_path / "placement.rpt"
    with pytest.raises(flow_bench.FlowError, match="wrote no"):
        flow_bench.count_placement(report, failed=True)
    report.write_text(json.dumps(markers(0, 0)))
    with pytest.raises(flow_bench.FlowError, match="lists no violation"):
        flow_bench.count_placement(report, failed=True)
    report.write_text("{not json")
    with pytest.raises(flow_bench.FlowError, match="cannot read"):
        flow_bench.count_placement(report, failed=False)
    report.write_text(json.dumps({"DPL": []}))
    with pytest.raises(flow_bench.FlowError, match="can be read"):
        flow_bench.count_placement(report, failed=False)


CORNER_LOG = """OpenROAD
clock clk_ctl 1.600000e-09 clk_ctl
{clocks}registers 3120
instances 21000
setup_slack {setup}
hold_slack {hold}
crossing_slack 4.494709e-10
pointer_slack 5.123400e-11
corner_done
"""


def corner_log(setup="1.250000e-10", hold="-2.000000e-12", strobe=16, period="8.000000e-10"):
    clocks = "".join(f"clock div4_{bit} {period} div4[{bit}]\n" for bit in range(strobe))
    return CORNER_LOG.format(clocks=clocks, setup=setup, hold=hold)


def test_corner_figures_and_clock_periods():
    found = flow_bench.parse_corner(corner_log())
    assert found["setup_slack"] == pytest.approx(125e-12)
    assert found["hold_slack"] == pytest.approx(-2e-12)
    assert found["crossing_slack"] == pytest.approx(449.4709e-12)
    assert found["pointer_slack"] == pytest.approx(51.234e-12)
    assert flow_bench.clock_periods(found["clocks"]) == (pytest.approx(1.6e-9), pytest.approx(0.8e-9))


def test_the_longest_strobe_period_is_read():
    text = corner_log().replace("clock div4_7 8.000000e-10", "clock div4_7 9.000000e-10")
    assert flow_bench.clock_periods(flow_bench.parse_corner(text)["clocks"])[1] == pytest.approx(0.9e-9)


def test_missing_clocks_or_figures_fail():
    with pytest.raises(flow_bench.FlowError, match="div4 ports"):
        flow_bench.clock_periods(flow_bench.parse_corner(corner_log(strobe=15))["clocks"])
    with pytest.raises(flow_bench.FlowError, match="clk_ctl"):
        flow_bench.clock_periods(flow_bench.parse_corner(corner_log().replace(" clk_ctl\n", " other\n", 1))["clocks"])
    with pytest.raises(flow_bench.FlowError, match="no hold_slack"):
        flow_bench.parse_corner(corner_log().replace("hold_slack", "hold"))
    with pytest.raises(flow_bench.FlowError, match="no crossing_slack"):
        flow_bench.parse_corner(corner_log().replace("crossing_slack 4.494709e-10\n", ""))
    with pytest.raises(flow_bench.FlowError, match="no pointer_slack"):
        flow_bench.parse_corner(corner_log().replace("pointer_slack 5.123400e-11\n", ""))
    with pytest.raises(flow_bench.FlowError, match="did not finish"):
        flow_bench.parse_corner(corner_log().replace("corner_done", ""))
    with pytest.raises(flow_bench.FlowError, match="no path was timed"):
        flow_bench.parse_corner(corner_log(setup="1.000000e+30"))


def test_check_session_results():
    found = flow_bench.parse_check("placement_check passed\nantenna_nets 2\ncheck_done\ndrc_done 17\n", [17])
    assert found == {"placement_failed": False, "antenna_nets": 2}
    with pytest.raises(flow_bench.FlowError, match="no placement or antenna"):
        flow_bench.parse_check("antenna_nets 2\ncheck_done\ndrc_done 17\n", [17])
    with pytest.raises(flow_bench.FlowError, match="17 um tiles"):
        flow_bench.parse_check("placement_check passed\nantenna_nets 0\ncheck_done\n", [17])
    assert flow_bench.parse_connectivity("open n1\nunrouted_nets 1\nopen_nets 3\nconnectivity_done\n") == (1, 3)
    with pytest.raises(flow_bench.FlowError, match="did not finish"):
        flow_bench.parse_connectivity("unrouted_nets 1\nopen_nets 3\n")


def test_wall_time(tmp_path):
    record = tmp_path / "wall_time.txt"
    record.write_text("wall_s = 1490\n")
    assert flow_bench.wall_time(record) == 1490
    record.write_text("wall_s = soon\n")
    with pytest.raises(flow_bench.FlowError, match="does not hold"):
        flow_bench.wall_time(record)
    with pytest.raises(flow_bench.FlowError, match="cannot read"):
        flow_bench.wall_time(tmp_path / "absent.txt")


def test_synthesis_cells(tmp_path):
    report = tmp_path / "synth_stat.txt"
    report.write_text("   Chip area for top module: 3970.2\n\n    27280 3.97E+03 cells\n     4296  375.814   AO21x1_ASAP7_75t_R\n")
    assert flow_bench.synth_cells(report) == 27280
    report.write_text("no count here\n")
    with pytest.raises(flow_bench.FlowError, match="no cell count"):
        flow_bench.synth_cells(report)
    with pytest.raises(flow_bench.FlowError, match="cannot read"):
        flow_bench.synth_cells(tmp_path / "absent.txt")


def test_a_database_older_than_its_sources_fails(tmp_path):
    for folder in flow_bench.SOURCES:
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "file").write_text("x")
    odb = tmp_path / "6_final.odb"
    with pytest.raises(flow_bench.FlowError, match="missing"):
        flow_bench.check_fresh(tmp_path, odb)
    odb.write_text("db")
    later = time.time() + 10
    os.utime(tmp_path / "rtl" / "file", (later, later))
    with pytest.raises(flow_bench.FlowError, match="older than rtl/file"):
        flow_bench.check_fresh(tmp_path, odb)
    os.utime(odb, (later + 10, later + 10))
    flow_bench.check_fresh(tmp_path, odb)


def test_the_bench_waits_for_a_flow_that_holds_the_lock(tmp_path):
    work = tmp_path / "flow"
    assert flow_bench.wait_for_flow(work) < 1
    lock = tmp_path / "flow.lock"
    lock.touch()
    holder = subprocess.Popen(["flock", str(lock), "sleep", "2"])
    try:
        deadline = time.monotonic() + 10
        while subprocess.run(["flock", "-n", str(lock), "true"]).returncode == 0:
            assert time.monotonic() < deadline, "the holder never took the lock"
            time.sleep(0.05)
        assert flow_bench.wait_for_flow(work) > 0.5
    finally:
        holder.wait()
    assert flow_bench.wait_for_flow(work) < 1

# wire shapes as (group, layer, box) and pins as [(layer, box)], in database units

PIN_A = [("M1", (0, 0, 18, 100))]
PIN_B = [("M1", (500, 0, 518, 100))]


def test_a_wire_that_reaches_both_pins_joins_them():
    shapes = [(1, "M1", (0, 40, 18, 58)), (1, "M2", (-5, 40, 23, 58)),
              (2, "M2", (0, 40, 518, 58)),
              (3, "M1", (500, 40, 518, 58)), (3, "M2", (495, 40, 523, 58))]
    assert flow_bench.joined(shapes, [PIN_A, PIN_B])


def test_a_cut_wire_leaves_an_open():
    shapes = [(1, "M1", (0, 40, 18, 58)), (1, "M2", (-5, 40, 23, 58)),
              (2, "M2", (0, 40, 240, 58)), (3, "M2", (260, 40, 518, 58)),
              (4, "M1", (500, 40, 518, 58)), (4, "M2", (495, 40, 523, 58))]
    assert not flow_bench.joined(shapes, [PIN_A, PIN_B])


def test_shapes_on_different_layers_do_not_touch_without_a_via():
    shapes = [(1, "M1", (0, 40, 18, 58)), (2, "M2", (0, 40, 518, 58)), (3, "M1", (500, 40, 518, 58))]
    assert not flow_bench.joined(shapes, [PIN_A, PIN_B])


def test_a_moved_pin_is_open():
    shapes = [(1, "M1", (0, 40, 18, 58)), (1, "M2", (-5, 40, 23, 58)), (2, "M2", (0, 40, 518, 58)),
              (3, "M1", (500, 40, 518, 58)), (3, "M2", (495, 40, 523, 58))]
    moved = [("M1", (900, 0, 918, 100))]
    assert not flow_bench.joined(shapes, [PIN_A, moved])


def test_violations_are_counted_when_the_extraction_fails(tmp_path, monkeypatch):
    bench = flow_bench
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(bench, "wait_for_flow", lambda work: 0.0)
    monkeypatch.setattr(bench, "check_fresh", lambda root, odb: None)
    monkeypatch.setattr(bench, "library_lists", lambda root, work: {corner: [] for corner in bench.CORNERS})
    monkeypatch.setattr(bench, "count_drc", lambda path: 0)
    monkeypatch.setattr(bench, "synth_cells", lambda path: 24032)
    monkeypatch.setattr(bench, "wall_time", lambda path: 100)
    timed = []

    def openroad(arguments, script, folder, name, expected=()):
        if name == "extract":
            raise bench.FlowError("openroad extract exited with 1")
        if name.startswith("timing"):
            timed.append(name)
        return ""

    monkeypatch.setattr(bench, "run_openroad", openroad)
    monkeypatch.setattr(bench, "parse_check", lambda text, tiles: {"placement_failed": True, "antenna_nets": 0})
    monkeypatch.setattr(bench, "drc_done", lambda text, tiles: None)
    monkeypatch.setattr(bench, "parse_connectivity", lambda text: (0, 3))
    monkeypatch.setattr(bench, "read_drc", lambda path: [])
    monkeypatch.setattr(bench, "count_placement", lambda path, failed: 2)
    lines = bench.bench(tmp_path, tmp_path, tmp_path)
    assert "violations = 5" in lines
    assert "synth_cells = 24032" in lines
    assert not timed
    assert not [line for line in lines if "slack" in line or "period" in line or "registers" in line]


def test_escaped_brackets_of_the_extraction_become_plain(tmp_path):
    spef = tmp_path / "routed.spef"
    spef.write_text("*NAME_MAP\n*1 clkbuf_0_div4\\[3\\]\n*2 lane\\[5\\].fifo.wgray_r1\\[0\\]$_DFF_PP0_\n")
    flow_bench.plain_brackets(spef)
    assert spef.read_text() == "*NAME_MAP\n*1 clkbuf_0_div4[3]\n*2 lane[5].fifo.wgray_r1[0]$_DFF_PP0_\n"


def test_parasitics_read_for_no_net_fail():
    lost = "[WARNING STA-1650] routed.spef line 12, net clkbuf_0_div4\\[3\\] not found.\n"
    with pytest.raises(flow_bench.FlowError, match="without parasitics"):
        flow_bench.parse_corner(lost + corner_log())
    lost = "[WARNING STA-1648] routed.spef line 9, instance clkbuf_0_div4\\[3\\]:Y not found.\n"
    with pytest.raises(flow_bench.FlowError, match="1 names"):
        flow_bench.parse_corner(lost + corner_log())

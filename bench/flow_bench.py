#!/usr/bin/env python3
import argparse
import concurrent.futures
import fcntl
import json
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

CONFIG = "flow/config.mk"
SDC = "flow/galena_logic.sdc"
SOURCES = ["rtl", "flow"]
RESULTS = "results/asap7/galena_logic/base"
REPORTS = "reports/asap7/galena_logic/base"
DERATE = 0.05
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
STROBE_CLOCKS = 16
MINUTES = 30
# up to seven sessions run at once, two threads each
THREADS = 2


class FlowError(Exception):
    pass


DRC_MARKER = re.compile(r"violation type: (.*)\s+srcs:(.*)\s+(?:comment:.*\s+)?"
                        r"bbox = \((.*?),(.*?)\) - \((.*?),(.*?)\) on Layer (\S+)")


# The router's checker reports false markers where a tile's edge parts a via from its wire, and a
# true one shows at every tile size, so the check runs with tiles of several sizes (7 squares of
# the global routing grid to a tile) and keeps the markers found in each.
TILES_UM = [17, 21.3, 13.1]

DRC_SCRIPT = """\
set block [ord::get_db_block]
set grid [$block getGCellGrid]
set die [$block getDieArea]
foreach tile {{{tiles}}} {{
    set step [expr {{min(int($tile * [$block getDbUnitsPerMicron] / 7), [$die dx] / 2, [$die dy] / 2)}}]
    $grid resetGrid
    $grid addGridPatternX [$die xMin] [expr {{[$die dx] / $step}}] $step
    $grid addGridPatternY [$die yMin] [expr {{[$die dy] / $step}}] $step
    drt::check_drc -output_file {folder}/drc_$tile.rpt
    puts "drc_done $tile"
}}
"""

CHECK_SCRIPT = """\
read_db {odb}

if {{[catch {{check_placement -verbose -report_file_name {folder}/placement.rpt}} message]}} {{
    puts "placement_check failed: $message"
}} else {{
    puts "placement_check passed"
}}

puts "antenna_nets [check_antennas -report_file {folder}/antenna.rpt]"

{drc}
puts "check_done"
"""

# extraction drops the wires' patches, so it has a session of its own
EXTRACT_SCRIPT = """\
read_db {odb}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {folder}/routed.spef
puts "extract_done"
"""

CORNER_SCRIPT = """\
read_db {odb}
foreach lib {{{libs}}} {{
    read_liberty $lib
}}
read_spef {folder}/routed.spef

set_timing_derate -early -cell_delay {early}
set_timing_derate -early -net_delay {early}
set_timing_derate -late -cell_delay {late}
set_timing_derate -late -net_delay {late}

set ::clock_tree_built 1
source {sdc}
set_propagated_clock [all_clocks]

foreach clock [sta::all_clocks] {{
    set sources {{}}
    foreach pin [$clock sources] {{
        lappend sources [get_full_name $pin]
    }}
    puts "clock [get_name $clock] [format %.6e [$clock period]] [join $sources]"
}}

puts "registers [llength [all_registers]]"
puts "instances [llength [get_cells *]]"
puts "setup_slack [format %.6e [sta::worst_slack_cmd max]]"
puts "hold_slack [format %.6e [sta::worst_slack_cmd min]]"

# the clk_ctl side of the read FIFOs: Gray pointers and words under their max_delay bounds
set crossing [find_timing_paths -from [get_clocks div4_*] -to [get_clocks clk_ctl] -path_delay max]
if {{[llength $crossing] == 1}} {{
    puts "crossing_slack [format %.6e [[lindex $crossing 0] slack]]"
}}
# the Gray pointers alone, under their 800 ps bound ($pointer_stages is set by the SDC)
set pointer [find_timing_paths -from [get_clocks div4_*] -to $pointer_stages -path_delay max]
if {{[llength $pointer] == 1}} {{
    puts "pointer_slack [format %.6e [[lindex $pointer 0] slack]]"
}}
report_checks -from [get_clocks div4_*] -to [get_clocks clk_ctl] -path_delay max -group_path_count 4 \
    -format full_clock_expanded > {folder}/crossing_{corner}.rpt

report_checks -path_delay max -group_path_count 10 -format full_clock_expanded > {folder}/setup_{corner}.rpt
report_checks -path_delay min -group_path_count 10 -format full_clock_expanded > {folder}/hold_{corner}.rpt
check_setup -verbose -unconstrained_endpoints -no_clock > {folder}/check_setup_{corner}.rpt
puts "corner_done"
"""


def newest_source(root):
    newest, name = 0.0, None
    for top in SOURCES:
        folder = root / top
        if not folder.is_dir():
            raise FlowError(f"{folder} is missing")
        for path in folder.rglob("*"):
            if path.is_file() and "__pycache__" not in path.parts and path.stat().st_mtime > newest:
                newest, name = path.stat().st_mtime, path
    if name is None:
        raise FlowError(f"no file under {', '.join(SOURCES)}")
    return newest, name


def wait_for_flow(work):
    """Seconds spent waiting on the lock that make check holds while its flow runs beside sign-off."""
    lock = work.parent / f"{work.name}.lock"
    start = time.monotonic()
    if lock.exists():
        with open(lock) as handle:
            fcntl.flock(handle, fcntl.LOCK_SH)
    return time.monotonic() - start


def check_fresh(root, odb):
    if not odb.is_file():
        raise FlowError(f"{odb} is missing: run make flow")
    newest, name = newest_source(root)
    if odb.stat().st_mtime < newest:
        raise FlowError(f"{odb} is older than {name.relative_to(root)}: run make flow")


def library_lists(root, work):
    """{corner: [Liberty files]} as the flow's configuration names them."""
    command = ["make", "--no-print-directory", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *(f"print-{name}" for name in CORNERS.values())]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise FlowError(f"make could not list the flow's Liberty files: {done.stderr.strip()[-400:]}")
    found = {}
    for line in done.stdout.splitlines():
        name, colon, value = line.partition(":")
        if colon and name.strip() in CORNERS.values():
            found[name.strip()] = value.split()
    lists = {}
    for corner, name in CORNERS.items():
        files = found.get(name)
        if not files:
            raise FlowError(f"the flow's configuration gives no {name}")
        for path in files:
            if not Path(path).is_file():
                raise FlowError(f"{name} names {path}, which is missing")
        lists[corner] = files
    return lists


def run_openroad(arguments, script_text, folder, name, expected=()):
    script = folder / f"{name}.tcl"
    if script_text is not None:
        script.write_text(script_text)
        arguments = [*arguments, str(script)]
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", *arguments],
                              capture_output=True, text=True, timeout=MINUTES * 60,
                              env={**os.environ, "OMP_WAIT_POLICY": os.environ.get("OMP_WAIT_POLICY", "PASSIVE")})
    except subprocess.TimeoutExpired:
        raise FlowError(f"openroad {name} ran over {MINUTES} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"openroad {name} exited with {done.returncode}; see {log}")
    errors = [line for line, code in re.findall(r"(?m)^(\[ERROR ([^\]]+)\].*)$", done.stdout + done.stderr)
              if code not in expected]
    if errors:
        raise FlowError(f"openroad {name}: {errors[0]}")
    return done.stdout


def read_drc(path):
    """[(rule, layer, nets, box in um)] of a detailed router's DRC report."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read the DRC report {path}: {error}") from None
    records = DRC_MARKER.findall(text)
    if len(records) != len(re.findall(r"(?m)^\s*violation type:", text)):
        raise FlowError(f"{path}: a violation without sources or a box")
    if text.strip() and not records:
        raise FlowError(f"{path} holds text but no marker that can be read")
    return [(rule.strip(), layer, " ".join(sorted(sources.split())), tuple(map(float, box)))
            for rule, sources, *box, layer in records]


def count_drc(path):
    return len(read_drc(path))


def overlaps(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def lasting_markers(runs):
    """The markers of the first run that every other run repeats: same rule, layer and nets, on an overlapping box."""
    first, *others = runs
    return [marker for marker in first
            if all(any(other[:3] == marker[:3] and overlaps(other[3], marker[3]) for other in run) for run in others)]


def count_placement(path, failed):
    """Violations in the placement check's marker file; the check's own verdict must agree with the count."""
    path = Path(path)
    if not path.exists():
        if failed:
            raise FlowError(f"the placement check failed and wrote no {path}")
        return 0
    try:
        markers = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read the placement markers {path}: {error}") from None
    found = 0
    try:
        for tool in markers.values():
            for category in tool["category"].values():
                found += len(category.get("violations", []))
    except (AttributeError, KeyError, TypeError):
        raise FlowError(f"{path} is not a marker file that can be read") from None
    if failed and not found:
        raise FlowError(f"the placement check failed, and {path} lists no violation")
    return found


def drc_done(text, tiles):
    for tile in tiles:
        if not re.search(rf"(?m)^drc_done {re.escape(str(tile))}$", text):
            raise FlowError(f"the DRC check with {tile} um tiles did not finish")


def parse_check(text, tiles):
    found = {}
    if not re.search(r"(?m)^check_done$", text):
        raise FlowError("the check session did not finish")
    drc_done(text, tiles)
    placement = re.search(r"(?m)^placement_check (passed|failed)", text)
    antenna = re.search(r"(?m)^antenna_nets (\d+)$", text)
    if not placement or not antenna:
        raise FlowError("the check session printed no placement or antenna result")
    found["placement_failed"] = placement[1] == "failed"
    found["antenna_nets"] = int(antenna[1])
    return found


def plain_brackets(spef):
    """Writes the extraction's escaped brackets as plain ones, as the database names its nets.

    The clock tree's buffers and nets are named after the div4[n] ports, and read_spef finds
    none of the escaped names, so their wires would be timed without parasitics.
    """
    text = spef.read_text()
    spef.write_text(text.replace("\\[", "[").replace("\\]", "]"))


def parse_corner(text):
    if not re.search(r"(?m)^corner_done$", text):
        raise FlowError("the timing session did not finish")
    lost = re.findall(r"(?m)^\[WARNING STA-16(?:48|50)\] .*$", text)
    if lost:
        raise FlowError(f"read_spef found {len(lost)} names of the extraction nowhere in the database, "
                        f"so their wires would be timed without parasitics: {lost[0]}")
    clocks = {}
    for name, period, sources in re.findall(r"(?m)^clock (\S+) (\S+) ?(.*)$", text):
        clocks[name] = (float(period), sources.split())
    found = {"clocks": clocks}
    for key in ("setup_slack", "hold_slack", "crossing_slack", "pointer_slack", "registers", "instances"):
        match = re.search(rf"(?m)^{key} (\S+)$", text)
        if not match:
            raise FlowError(f"the timing session printed no {key}")
        found[key] = float(match[1])
    for key in ("setup_slack", "hold_slack", "crossing_slack", "pointer_slack"):
        if abs(found[key]) > 1e-6:
            raise FlowError(f"{key} is {found[key]:g} s, so no path was timed")
    return found


def clock_periods(clocks):
    """(controller clock period, longest strobe-domain period) in seconds, from each clock's source port."""
    control = [period for period, sources in clocks.values() if sources == ["clk_ctl"]]
    strobe = {sources[0]: period for period, sources in clocks.values()
              if len(sources) == 1 and re.fullmatch(r"div4\[\d+\]", sources[0])}
    if len(control) != 1:
        raise FlowError(f"{len(control)} clocks on clk_ctl, expected one")
    if len(strobe) != STROBE_CLOCKS:
        raise FlowError(f"clocks on {len(strobe)} div4 ports, expected {STROBE_CLOCKS}")
    return control[0], max(strobe.values())


def count_unconstrained(path):
    text = Path(path).read_text()
    match = re.search(r"There (?:are|is) (\d+) unconstrained endpoints?", text)
    unclocked = re.search(r"There (?:are|is) (\d+) unclocked register", text)
    return (int(match[1]) if match else 0) + (int(unclocked[1]) if unclocked else 0)


def connectivity(odb):
    """(unrouted nets, nets whose pins are not all joined by their routing) in the routed database."""
    import odb as database

    db = database.dbDatabase.create()
    database.read_db(db, str(odb))
    block = db.getChip().getBlock()
    unrouted, opened = [], []
    for net in block.getNets():
        if net.isSpecial() or net.getSigType() in ("POWER", "GROUND"):
            continue
        pins = [("iterm", iterm) for iterm in net.getITerms()] + [("bterm", bterm) for bterm in net.getBTerms()]
        if len(pins) < 2:
            continue
        wire = net.getWire()
        if wire is None:
            unrouted.append(net.getName())
            continue
        shapes = wire_shapes(database, wire)
        if not shapes:
            unrouted.append(net.getName())
            continue
        groups = [pin_shapes(kind, pin) for kind, pin in pins]
        if not joined(shapes, groups):
            opened.append(net.getName())
    return unrouted, opened


def wire_shapes(database, wire):
    """[(group, layer, box)]: every shape of a wire, with the boxes of one via in one group."""
    shapes = []
    paths = database.dbWirePathItr()
    paths.begin(wire)
    path = database.dbWirePath()
    step = database.dbWirePathShape()
    group = 0
    while paths.getNextPath(path):
        while paths.getNextShape(step):
            shape = step.shape
            group += 1
            if shape.isVia():
                via = shape.getTechVia() or shape.getVia()
                x, y = shape.getViaXY()
                for box in via.getBoxes():
                    layer = box.getTechLayer()
                    if layer is not None and layer.getType() == "ROUTING":
                        shapes.append((group, layer.getName(),
                                       (box.xMin() + x, box.yMin() + y, box.xMax() + x, box.yMax() + y)))
            else:
                shapes.append((group, shape.getTechLayer().getName(),
                               (shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax())))
    return shapes


def pin_shapes(kind, pin):
    """[(layer, box)] of a pin where it is placed."""
    found = []
    if kind == "bterm":
        for bpin in pin.getBPins():
            for box in bpin.getBoxes():
                found.append((box.getTechLayer().getName(), (box.xMin(), box.yMin(), box.xMax(), box.yMax())))
        return found
    for layer, rect in pin.getGeometries():
        found.append((layer.getName(), (rect.xMin(), rect.yMin(), rect.xMax(), rect.yMax())))
    return found


def touches(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def joined(shapes, pins):
    """Whether the wire shapes and the pins form one conductor that holds every pin."""
    nodes = len(shapes) + len(pins)
    parent = list(range(nodes))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(first, second):
        parent[root(first)] = root(second)

    groups = {}
    for index, (group, _, _) in enumerate(shapes):
        if group in groups:
            join(index, groups[group])
        groups[group] = index
    for first in range(len(shapes)):
        for second in range(first + 1, len(shapes)):
            if shapes[first][1] == shapes[second][1] and touches(shapes[first][2], shapes[second][2]):
                join(first, second)
    for offset, pin in enumerate(pins):
        node = len(shapes) + offset
        for layer, box in pin:
            for index, (_, wire_layer, wire_box) in enumerate(shapes):
                if wire_layer == layer and touches(box, wire_box):
                    join(node, index)
    return len({root(len(shapes) + offset) for offset in range(len(pins))}) == 1


def connectivity_main(odb):
    unrouted, opened = connectivity(odb)
    for name in unrouted[:20]:
        print(f"unrouted {name}")
    for name in opened[:20]:
        print(f"open {name}")
    print(f"unrouted_nets {len(unrouted)}")
    print(f"open_nets {len(opened)}")
    print("connectivity_done")


def parse_connectivity(text):
    if not re.search(r"(?m)^connectivity_done$", text):
        raise FlowError("the connectivity session did not finish")
    unrouted = re.search(r"(?m)^unrouted_nets (\d+)$", text)
    opened = re.search(r"(?m)^open_nets (\d+)$", text)
    if not unrouted or not opened:
        raise FlowError("the connectivity session printed no counts")
    return int(unrouted[1]), int(opened[1])


def wall_time(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read the flow's wall time {path}: {error}") from None
    match = re.fullmatch(r"wall_s = (\d+)\s*", text)
    if not match:
        raise FlowError(f"{path} does not hold the flow's wall time")
    return int(match[1])


def synth_cells(path):
    """Cells in the flow's synthesis report."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read the synthesis report {path}: {error}") from None
    match = re.search(r"(?m)^\s*(\d+)\s+\S+\s+cells$", text)
    if not match:
        raise FlowError(f"{path} gives no cell count")
    return int(match[1])


def bench(root, work, folder):
    odb = work / RESULTS / "6_final.odb"
    waited = wait_for_flow(work)
    check_fresh(root, odb)
    libraries = library_lists(root, work)
    rules = Path(os.environ["FLOW_HOME"]) / "platforms/asap7/rcx_patterns.rules"
    flow_drc = count_drc(work / REPORTS / "5_route_drc.rpt")
    cells = synth_cells(work / REPORTS / "synth_stat.txt")
    flow_seconds = wall_time(work / "wall_time.txt")
    stale = ["placement.rpt", "antenna.rpt", "routed.spef", *(f"drc_{tile}.rpt" for tile in TILES_UM)]
    for name in stale:
        (folder / name).unlink(missing_ok=True)

    # Every session reads the database on its own, so they all run side by side, and the
    # timing sessions start once the extraction is written. A database with shorted wires can
    # stop the extraction; its violations are still counted and printed, and the slack figures
    # are left out, so that their rows fail for want of a value.
    first, *others = TILES_UM
    timing = {}
    no_timing = None
    with concurrent.futures.ThreadPoolExecutor(7) as pool:
        drc_first = DRC_SCRIPT.format(tiles=first, folder=folder)
        # a failed placement check ends in DPL-0033, which the script catches and reports
        checked = pool.submit(run_openroad, [], CHECK_SCRIPT.format(odb=odb, folder=folder, drc=drc_first),
                              folder, "check", ("DPL-0033",))
        rechecked = {tile: pool.submit(run_openroad, [], f"read_db {odb}\n"
                                       + DRC_SCRIPT.format(tiles=tile, folder=folder), folder, f"drc_{tile}")
                     for tile in others}
        joined_nets = pool.submit(run_openroad, ["-python", str(Path(__file__).resolve()), "--connectivity", str(odb)],
                                  None, folder, "connectivity")
        extracted = pool.submit(run_openroad, [], EXTRACT_SCRIPT.format(odb=odb, folder=folder, rules=rules),
                                folder, "extract")
        sessions = {}
        try:
            if not re.search(r"(?m)^extract_done$", extracted.result()):
                raise FlowError("the extraction session did not finish")
            plain_brackets(folder / "routed.spef")
            sessions = {corner: pool.submit(run_openroad, [], CORNER_SCRIPT.format(
                odb=odb, folder=folder, corner=corner, libs=" ".join(libraries[corner]), sdc=root / SDC,
                early=1 - DERATE, late=1 + DERATE), folder, f"timing_{corner}") for corner in CORNERS}
        except FlowError as error:
            no_timing = error

        check = parse_check(checked.result(), [first])
        for tile, session in rechecked.items():
            drc_done(session.result(), [tile])
        unrouted, opened = parse_connectivity(joined_nets.result())
        for corner, session in sessions.items():
            try:
                timing[corner] = parse_corner(session.result())
            except FlowError as error:
                no_timing = no_timing or error

    runs = [read_drc(folder / f"drc_{tile}.rpt") for tile in TILES_UM]
    drc = len(lasting_markers(runs))
    placement = count_placement(folder / "placement.rpt", check["placement_failed"])

    # the router's own final count stands beside the bench's re-check, whose markers must repeat
    # at every tiling
    violations = flow_drc + drc + unrouted + opened + placement + check["antenna_nets"]
    lines = [f"violations = {violations}"]
    if no_timing is None:
        lines += timing_lines(timing)
    else:
        print(f"flow_bench: no timing figures, because {no_timing}", file=sys.stderr)
    lines += [
        f"drc_markers = {drc}",
        f"drc_markers_one_tiling = {len(runs[0])}",
        f"unrouted_nets = {unrouted}",
        f"open_nets = {opened}",
        f"placement_violations = {placement}",
        f"antenna_nets = {check['antenna_nets']}",
        f"flow_route_drc = {flow_drc}",
        f"flow_wall_s = {flow_seconds}",
        f"flow_wait_s = {waited:.0f}",
    ]
    if no_timing is None:
        for corner in CORNERS:
            lines += [f"setup_slack_{corner}_ns = {timing[corner]['setup_slack'] * 1e9:.4f}",
                      f"hold_slack_{corner}_ns = {timing[corner]['hold_slack'] * 1e9:.4f}",
                      f"unconstrained_{corner} = {count_unconstrained(folder / f'check_setup_{corner}.rpt')}"]
        lines += [f"registers = {timing['slow']['registers']:.0f}", f"instances = {timing['slow']['instances']:.0f}"]
    lines += [f"synth_cells = {cells}"]
    return lines


def timing_lines(timing):
    periods = [clock_periods(timing[corner]["clocks"]) for corner in CORNERS]
    if periods[0] != periods[1]:
        raise FlowError(f"the corners read different clock periods: {periods}")
    control, strobe = periods[0]
    return [
        f"setup_slack_ns = {min(timing[corner]['setup_slack'] for corner in CORNERS) * 1e9:.4f}",
        f"hold_slack_ns = {min(timing[corner]['hold_slack'] for corner in CORNERS) * 1e9:.4f}",
        f"crossing_slack_ns = {min(timing[corner]['crossing_slack'] for corner in CORNERS) * 1e9:.4f}",
        f"pointer_slack_ns = {min(timing[corner]['pointer_slack'] for corner in CORNERS) * 1e9:.4f}",
        f"derate_pct = {DERATE * 100:g}",
        f"ctl_period_ns = {control * 1e9:.4f}",
        f"rd_period_ns = {strobe * 1e9:.4f}",
    ]


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default="build/flow")
    parser.add_argument("--out")
    parser.add_argument("--connectivity", metavar="ODB")
    options = parser.parse_args(arguments)
    if options.connectivity:
        connectivity_main(options.connectivity)
        return 0

    root = Path.cwd()
    work = (root / options.work).resolve()
    if "FLOW_HOME" not in os.environ:
        print("flow_bench: FLOW_HOME is not set", file=sys.stderr)
        return 1
    folder = Path(options.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_bench."))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lines = bench(root, work, folder)
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    import cpu_time
    cpu_time.report_at_exit()
    sys.exit(main(sys.argv[1:]))

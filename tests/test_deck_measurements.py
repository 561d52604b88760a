import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import host  # noqa: E402

VDD = 1.2
NS = 1e-9
ALL = (1 << host.BITS) - 1


def source(node, points):
    values = " ".join(f"{time:.15e} {level:.6g}" for time, level in points)
    return f"V{node.replace('.', '_')} {node} 0 PWL({values})"


def edge(node, time, start_level, end_level, stop):
    """A 100 ps ramp whose half-supply crossing is at time."""
    return source(node, [(0, start_level), (time - 50e-12, start_level), (time + 50e-12, end_level),
                         (stop, end_level)])


def run(folder, sources, lines, stop, figures, max_step="10u"):
    """Run the control lines on the stand-in sources and return the named figures."""
    deck = ["measurement stand-in", "VDD vdd 0 1.2"] + sources
    deck += [".control", "set num_threads=1", f"tran 10p {stop:.9e} 0 {max_step}",
             "let half = v(vdd)[0] / 2"] + lines
    deck += ['echo "' + " ".join(f"$&{name}" for name in figures) + '" > figures.txt', ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = (folder / "figures.txt").read_text().split()
    assert len(values) == len(figures), result.stdout
    return [float(value) for value in values]


def q_edges(word, previous, times, stop):
    """Q stand-ins that go from previous to word, bit k crossing half supply at times[k]."""
    return [edge(f"q{bit}", times[bit], VDD * ((previous >> bit) & 1), VDD * ((word >> bit) & 1), stop)
            for bit in range(host.BITS)]


# WAKE

@pytest.mark.parametrize("slow", [0, 15])
def test_wake_is_resolved_after_a_long_stop(tmp_path, slow):
    wake = 15e-3 + 1090 * NS
    times = [wake + (32 if bit == slow else 30.5) * NS for bit in range(host.BITS)]
    stop = wake + 60 * NS
    lines = host.wake_lines(wake, 0x5555, 0xAAAA)
    (wake_ns,) = run(tmp_path, q_edges(0x5555, 0xAAAA, times, stop), lines, stop, ["wake_ns"])
    assert wake_ns == pytest.approx(32.0, abs=0.1)


def test_wake_needs_every_q_to_change():
    with pytest.raises(ValueError):
        host.wake_lines(1e-3, 0x5555, 0x5554)


# ACCESS

def read_pair(first_ns, second_ns):
    reads = [host.Read("one", 0, 60 * NS, ALL, 0), host.Read("zero", 0, 80 * NS, 0, ALL)]
    stop = 120 * NS
    clock = [(0, 0)]
    for read in reads:
        clock += [(read.edge - 50e-12, 0), (read.edge + 50e-12, VDD), (read.edge + 9 * NS, VDD),
                  (read.edge + 9.1 * NS, 0)]
    sources = [source("clk", clock + [(stop, 0)])]
    for bit in range(host.BITS):
        first = reads[0].edge + first_ns * NS
        second = reads[1].edge + second_ns * NS
        sources.append(source(f"q{bit}", [(0, 0), (first - 50e-12, 0), (first + 50e-12, VDD),
                                          (second - 50e-12, VDD), (second + 50e-12, 0), (stop, 0)]))
    return reads, sources, stop


@pytest.mark.parametrize("first, second", [(1.7, 3.2), (3.2, 1.7)])
def test_access_takes_the_slower_read(tmp_path, first, second):
    reads, sources, stop = read_pair(first, second)
    (access_ns,) = run(tmp_path, sources, host.access_lines(reads), stop, ["access_ns"], "100n")
    assert access_ns == pytest.approx(3.2, abs=0.01)


def test_access_of_a_read_that_never_fires_fails(tmp_path):
    reads, sources, stop = read_pair(1.7, 3.2)
    sources = [line for line in sources if not line.startswith("Vq")]
    sources += [source(f"q{bit}", [(0, 0), (stop, 0)]) for bit in range(host.BITS)]
    (access_ns,) = run(tmp_path, sources, host.access_lines(reads), stop, ["access_ns"], "100n")
    assert access_ns > 100


# WRITE RELEASE ORDER

def write_cycle(start, row):
    return host.Cycle(start=start, ce=1, we=1, address=row)


def release_sources(cycles, wwl_ns, precharge_ns, stop):
    """WWL of each written row falls at wwl_ns into its cycle and PRE_N at precharge_ns."""
    precharge = [(0, 0)]
    sources = []
    for cycle, wwl, pre in zip(cycles, wwl_ns, precharge_ns):
        rise = cycle.start + 10.3 * NS
        precharge += [(rise - 50e-12, 0), (rise + 50e-12, VDD),
                      (cycle.start + pre * NS - 50e-12, VDD), (cycle.start + pre * NS + 50e-12, 0)]
        sources.append(source(f"xdut.wwl{cycle.address}",
                              [(0, 0), (rise + 0.5 * NS, 0), (rise + 0.6 * NS, VDD),
                               (cycle.start + wwl * NS - 50e-12, VDD), (cycle.start + wwl * NS + 50e-12, 0),
                               (stop, 0)]))
    return sources + [source("xdut.pre_n", precharge + [(stop, 0)])]


def test_release_is_positive_in_order_and_negative_when_swapped(tmp_path):
    cycles = [write_cycle(60 * NS, 3)]
    stop = 100 * NS
    sources = release_sources(cycles, [18.0], [18.5], stop)
    (release_ns,) = run(tmp_path, sources, host.release_lines(cycles), stop, ["release_ns"], "100n")
    assert release_ns == pytest.approx(0.5, abs=0.01)
    sources = release_sources(cycles, [18.5], [18.0], stop)
    (release_ns,) = run(tmp_path, sources, host.release_lines(cycles), stop, ["release_ns"], "100n")
    assert release_ns == pytest.approx(-0.5, abs=0.01)


@pytest.mark.parametrize("order", [(0.5, 1.2), (1.2, 0.5)])
def test_release_takes_the_smaller_write(tmp_path, order):
    cycles = [write_cycle(60 * NS, 12), write_cycle(80 * NS, 3)]
    stop = 120 * NS
    sources = release_sources(cycles, [17.0, 17.0], [17.0 + order[0], 17.0 + order[1]], stop)
    (release_ns,) = run(tmp_path, sources, host.release_lines(cycles), stop, ["release_ns"], "100n")
    assert release_ns == pytest.approx(0.5, abs=0.01)


# READ ISOLATION

def wordline_sources(cycles, lead_ps, stop):
    """WLB of each row falls at 10.5 ns into its cycle, and the row's wordline rises lead_ps later."""
    sources = []
    for cycle, (wl, wwl) in zip(cycles, lead_ps):
        fall = cycle.start + 10.5 * NS
        sources.append(source(f"xdut.wlb{cycle.address}", [(0, VDD), (fall - 50e-12, VDD), (fall + 50e-12, 0),
                                                            (fall + 5 * NS, 0), (fall + 5.1 * NS, VDD),
                                                            (stop, VDD)]))
        for line, lead in (("wl", wl), ("wwl", wwl)):
            if lead is None:
                sources.append(source(f"xdut.{line}{cycle.address}", [(0, 0), (stop, 0)]))
                continue
            rise = fall + lead * 1e-12
            sources.append(source(f"xdut.{line}{cycle.address}", [(0, 0), (rise - 50e-12, 0), (rise + 50e-12, VDD),
                                                                   (fall + 4 * NS, VDD), (fall + 4.1 * NS, 0),
                                                                   (stop, 0)]))
    return sources


@pytest.mark.parametrize("leads", [(40, 90), (90, 40)])
def test_wordline_takes_the_smaller_access(tmp_path, leads):
    cycles = [host.Cycle(start=60 * NS, ce=1, address=3), host.Cycle(start=80 * NS, ce=1, address=12)]
    stop = 120 * NS
    sources = wordline_sources(cycles, [(leads[0], None), (leads[1], None)], stop)
    (wordline_ns,) = run(tmp_path, sources, host.wordline_lines(cycles), stop, ["wlb_to_wl_ns"], "100n")
    assert wordline_ns == pytest.approx(0.040, abs=0.002)


def test_wordline_of_a_write_includes_the_write_wordline(tmp_path):
    cycles = [host.Cycle(start=60 * NS, ce=1, we=1, address=5)]
    stop = 100 * NS
    sources = wordline_sources(cycles, [(80, 30)], stop)
    (wordline_ns,) = run(tmp_path, sources, host.wordline_lines(cycles), stop, ["wlb_to_wl_ns"], "100n")
    assert wordline_ns == pytest.approx(0.030, abs=0.002)
    sources = wordline_sources(cycles, [(-60, 80)], stop)
    (wordline_ns,) = run(tmp_path, sources, host.wordline_lines(cycles), stop, ["wlb_to_wl_ns"], "100n")
    assert wordline_ns == pytest.approx(-0.060, abs=0.002)


def closing_sources(cycles, lags_ps, stop):
    """PRE_N falls 14 ns into each cycle, and WLB of the row rises lags_ps later, after a fall at 10.5 ns."""
    points = [(0, 0)]
    sources = []
    for cycle, lag in zip(cycles, lags_ps):
        start = cycle.start + 10.3 * NS
        fall = cycle.start + 14 * NS
        points += [(start, 0), (start + 0.1 * NS, VDD), (fall - 50e-12, VDD), (fall + 50e-12, 0)]
        rise = fall + lag * 1e-12
        wlb_fall = cycle.start + 10.5 * NS
        sources.append(source(f"xdut.wlb{cycle.address}", [(0, VDD), (wlb_fall, VDD), (wlb_fall + 0.1 * NS, 0),
                                                            (rise - 50e-12, 0), (rise + 50e-12, VDD), (stop, VDD)]))
    return [source("xdut.pre_n", points + [(stop, 0)])] + sources


@pytest.mark.parametrize("lags", [(300, 700), (700, 300)])
def test_closing_takes_the_smaller_access(tmp_path, lags):
    cycles = [host.Cycle(start=60 * NS, ce=1, address=3), host.Cycle(start=80 * NS, ce=1, address=12)]
    stop = 120 * NS
    sources = closing_sources(cycles, lags, stop)
    (closing_ns,) = run(tmp_path, sources, host.closing_lines(cycles), stop, ["precharge_to_wlb_ns"], "100n")
    assert closing_ns == pytest.approx(0.300, abs=0.002)


def test_wlb_before_precharge_reads_negative(tmp_path):
    cycles = [host.Cycle(start=60 * NS, ce=1, address=7)]
    stop = 100 * NS
    sources = closing_sources(cycles, [-200], stop)
    (closing_ns,) = run(tmp_path, sources, host.closing_lines(cycles), stop, ["precharge_to_wlb_ns"], "100n")
    assert closing_ns == pytest.approx(-0.200, abs=0.002)


# DECODE MARGIN

def select_sources(cycles, lags_ps, stop, glitch=False):
    """SEL of each row rises at 10.6 ns into its cycle and its WL lags_ps later; a glitch pulses SEL first."""
    sources = []
    for cycle, lag in zip(cycles, lags_ps):
        rise = cycle.start + 10.6 * NS
        points = [(0, 0)]
        if glitch:
            points += [(rise - 0.4 * NS, 0), (rise - 0.35 * NS, VDD), (rise - 0.25 * NS, VDD), (rise - 0.2 * NS, 0)]
        points += [(rise - 50e-12, 0), (rise + 50e-12, VDD), (rise + 4 * NS, VDD), (rise + 4.1 * NS, 0), (stop, 0)]
        sources.append(source(f"xdut.sel{cycle.address}", points))
        wl = rise + lag * 1e-12
        sources.append(source(f"xdut.wl{cycle.address}", [(0, 0), (wl - 50e-12, 0), (wl + 50e-12, VDD),
                                                           (wl + 2 * NS, VDD), (wl + 2.1 * NS, 0), (stop, 0)]))
    return sources


@pytest.mark.parametrize("lags", [(450, 900), (900, 450)])
def test_select_takes_the_smaller_access(tmp_path, lags):
    cycles = [host.Cycle(start=60 * NS, ce=1, address=3), host.Cycle(start=80 * NS, ce=1, address=12)]
    stop = 120 * NS
    sources = select_sources(cycles, lags, stop)
    (select_ns,) = run(tmp_path, sources, host.select_lines(cycles), stop, ["sel_to_wl_ns"], "100n")
    assert select_ns == pytest.approx(0.450, abs=0.002)


def test_select_after_a_glitch_takes_the_last_rise(tmp_path):
    cycles = [host.Cycle(start=60 * NS, ce=1, address=5)]
    stop = 100 * NS
    sources = select_sources(cycles, [600], stop, glitch=True)
    (select_ns,) = run(tmp_path, sources, host.select_lines(cycles), stop, ["sel_to_wl_ns"], "100n")
    assert select_ns == pytest.approx(0.600, abs=0.002)


def test_select_after_the_wordline_reads_negative(tmp_path):
    cycles = [host.Cycle(start=60 * NS, ce=1, address=5)]
    stop = 100 * NS
    sources = select_sources(cycles, [-300], stop)
    (select_ns,) = run(tmp_path, sources, host.select_lines(cycles), stop, ["sel_to_wl_ns"], "100n")
    assert select_ns == pytest.approx(-0.300, abs=0.002)


# CLOCK DELAY AND IDLE WORDLINES

def delay_cycles():
    return [host.Cycle(start=40 * NS), host.Cycle(start=60 * NS, ce=1, address=3),
            host.Cycle(start=80 * NS, ce=1, address=12), host.Cycle(start=100 * NS)]


def delay_sources(lags_ps, stop):
    """GO rises at the 70 ns edge and falls at the 110 ns edge, 0.3 ns after each; CKD rises lags_ps after GO."""
    go_rise, go_fall = 70.3 * NS, 110.3 * NS
    go = [(0, 0), (go_rise - 50e-12, 0), (go_rise + 50e-12, VDD), (go_fall - 50e-12, VDD),
          (go_fall + 50e-12, 0), (stop, 0)]
    ckd = [(0, 0)]
    for edge, lag in zip((50 * NS, 70 * NS, 90 * NS, 110 * NS), (600, lags_ps[0], 600, lags_ps[1])):
        rise = edge + 0.3 * NS + lag * 1e-12
        ckd += [(rise - 50e-12, 0), (rise + 50e-12, VDD), (edge + 10 * NS, VDD), (edge + 10.1 * NS, 0)]
    return [source("xdut.go", go), source("xdut.xtim.ckd", ckd + [(stop, 0)])]


def test_go_edges_of_the_pattern():
    schedule = host.pattern_host()
    edges = [(cycle.start, direction) for cycle, direction in host.go_edges(schedule.cycles)]
    wake = schedule.marks["wake"]
    assert [direction for _, direction in edges] == ["rise", "fall", "rise", "fall"]
    assert edges[0][0] == pytest.approx(40 * NS) and edges[1][0] == pytest.approx(schedule.marks["stop"] - 40 * NS)
    assert edges[2][0] == pytest.approx(wake + 20 * NS) and edges[3][0] == pytest.approx(schedule.time - 20 * NS)


@pytest.mark.parametrize("lags", [(150, 400), (400, 150)])
def test_clock_delay_takes_the_smaller_edge(tmp_path, lags):
    stop = 125 * NS
    (delay_ns,) = run(tmp_path, delay_sources(lags, stop), host.clock_delay_lines(delay_cycles()), stop,
                      ["go_to_ckd_ns"], "100n")
    assert delay_ns == pytest.approx(0.150, abs=0.002)


def test_clock_delay_ahead_of_go_reads_negative(tmp_path):
    stop = 125 * NS
    (delay_ns,) = run(tmp_path, delay_sources((300, -100), stop), host.clock_delay_lines(delay_cycles()), stop,
                      ["go_to_ckd_ns"], "100n")
    assert delay_ns == pytest.approx(-0.100, abs=0.002)


@pytest.mark.parametrize("rows", [(3, 12), (12, 3)])
def test_idle_wordline_takes_the_highest_pulse(tmp_path, rows):
    stop = 125 * NS
    sources = []
    for row in (3, 12):
        # an access pulse before the idle cycle, which the figure leaves out
        sources.append(source(f"xdut.wl{row}", [(0, 0), (95 * NS, 0), (95.1 * NS, VDD), (99 * NS, VDD),
                                                 (99.1 * NS, 0), (stop, 0)]))
        glitch = 0.08 if row == rows[0] else 0.02
        sources.append(source(f"xdut.wwl{row}", [(0, 0), (112 * NS, 0), (112.2 * NS, glitch), (112.4 * NS, 0),
                                                  (stop, 0)]))
    lines = host.idle_lines(delay_cycles(), [3, 12])
    (idle_uv,) = run(tmp_path, sources, lines, stop, ["idle_wordline_uv"], "100n")
    assert idle_uv == pytest.approx(80000, abs=500)


def test_idle_wordline_counts_a_negative_swing(tmp_path):
    stop = 125 * NS
    sources = [source(f"xdut.{line}{row}", [(0, 0), (stop, 0)]) for row in (3, 12) for line in ("wl", "wwl")]
    sources[0] = source("xdut.wl3", [(0, 0), (113 * NS, 0), (113.2 * NS, -0.06), (113.4 * NS, 0), (stop, 0)])
    (idle_uv,) = run(tmp_path, sources, host.idle_lines(delay_cycles(), [3, 12]), stop, ["idle_wordline_uv"], "100n")
    assert idle_uv == pytest.approx(60000, abs=500)


# CELL RAILS

@pytest.mark.parametrize("columns", [(3, 7), (7, 3)])
def test_rails_take_the_worst_column(tmp_path, columns):
    stop = 100 * NS
    dips = {columns[0]: 0.10, columns[1]: 0.25}
    lifts = {columns[0]: 0.06, columns[1]: 0.03}
    sources = [source("vdda", [(0, VDD), (stop, VDD)])]
    for column in range(host.BITS):
        dip, lift = dips.get(column, 0.0), lifts.get(column, 0.0)
        sources.append(source(f"xdut.xcol{column}.vddc", [(0, VDD), (50 * NS, VDD), (51 * NS, VDD - dip),
                                                           (52 * NS, VDD), (stop, VDD)]))
        sources.append(source(f"xdut.xcol{column}.vssc", [(0, 0), (60 * NS, 0), (61 * NS, lift), (62 * NS, 0),
                                                           (stop, 0)]))
    lines = host.rail_lines([(20 * NS, stop)])
    droop, lift = run(tmp_path, sources, lines, stop, ["vddc_droop_mv", "vssc_lift_mv"], "100n")
    assert droop == pytest.approx(250, abs=0.5)
    assert lift == pytest.approx(60, abs=0.5)


def test_rails_ignore_power_up(tmp_path):
    stop = 100 * NS
    sources = [source("vdda", [(0, VDD), (stop, VDD)])]
    for column in range(host.BITS):
        sources.append(source(f"xdut.xcol{column}.vddc", [(0, 0), (10 * NS, VDD), (stop, VDD)]))
        sources.append(source(f"xdut.xcol{column}.vssc", [(0, 0.5), (10 * NS, 0), (stop, 0)]))
    droop, lift = run(tmp_path, sources, host.rail_lines([(20 * NS, stop)]), stop,
                      ["vddc_droop_mv", "vssc_lift_mv"], "100n")
    assert droop == pytest.approx(0, abs=0.5) and lift == pytest.approx(0, abs=0.5)


def test_rails_leave_out_the_gap_between_windows(tmp_path):
    stop = 100 * NS
    sources = [source("vdda", [(0, VDD), (stop, VDD)])]
    for column in range(host.BITS):
        # a standby dip between the windows and a small access dip inside the second
        sources.append(source(f"xdut.xcol{column}.vddc", [(0, VDD), (40 * NS, VDD), (45 * NS, VDD - 0.4),
                                                           (55 * NS, VDD), (70 * NS, VDD), (71 * NS, VDD - 0.05),
                                                           (72 * NS, VDD), (stop, VDD)]))
        sources.append(source(f"xdut.xcol{column}.vssc", [(0, 0), (40 * NS, 0), (45 * NS, 0.3), (55 * NS, 0),
                                                           (stop, 0)]))
    windows = [(10 * NS, 35 * NS), (60 * NS, stop)]
    droop, lift = run(tmp_path, sources, host.rail_lines(windows), stop, ["vddc_droop_mv", "vssc_lift_mv"], "100n")
    assert droop == pytest.approx(50, abs=0.5) and lift == pytest.approx(0, abs=0.5)


# POWER

def test_power_of_known_currents(tmp_path):
    stop = 100 * NS
    sources = ["VDDA vdda 0 1.2", "ILOAD vdd 0 10u", "ILOADA vdda 0 5u"]
    lines = host.power_lines(20 * NS, 80 * NS)
    total, vdd, vdda = run(tmp_path, sources, lines, stop, ["power_uw", "vdd_uw", "vdda_uw"], "100n")
    assert total == pytest.approx(18.0, abs=0.01)
    assert vdd == pytest.approx(12.0, abs=0.01)
    assert vdda == pytest.approx(6.0, abs=0.01)


# SLEEP RAILS

def test_sleep_drift_and_reference_offset(tmp_path):
    stop_clock, wake = 100 * NS, 5e-3
    stop = wake + 20 * NS
    before = wake - 1 * NS
    tenth = before - (wake - stop_clock) / 10
    sources = [source("xdut.xcol0.vddc", [(0, VDD), (tenth, 0.800), (before, 0.803), (stop, 0.803)]),
               source("xdut.xcol0.vssc", [(0, 0.30), (stop, 0.30)]),
               source("xref.vddc", [(0, 0.81), (stop, 0.81)]),
               source("xref.vssc", [(0, 0.30), (stop, 0.30)])]
    lines = host.sleep_lines(stop_clock, wake)
    drift, offset, cell = run(tmp_path, sources, lines, stop, ["drift", "offset", "cell_end"])
    assert cell == pytest.approx(0.503, abs=1e-5)
    assert drift == pytest.approx(3.0, abs=0.01)
    assert offset == pytest.approx(7.0, abs=0.01)


# READ SAMPLES

def test_samples_hold_and_read_levels(tmp_path):
    reads = [host.Read("checker", 0, 60 * NS, 0x5555, 0xAAAA)]
    stop = 100 * NS
    times = [reads[0].edge + 3 * NS] * host.BITS
    lines = host.sample_lines(reads, "q_samples.txt")
    run(tmp_path, q_edges(0x5555, 0xAAAA, times, stop), lines, stop, [], "100n")
    rows = [line.split() for line in (tmp_path / "q_samples.txt").read_text().splitlines()]
    assert len(rows) == host.BITS
    for name, index, bit, held, level in rows:
        bit = int(bit)
        assert (name, index) == ("checker", "0")
        assert float(held) == pytest.approx(VDD * ((0xAAAA >> bit) & 1), abs=1e-6)
        assert float(level) == pytest.approx(VDD * ((0x5555 >> bit) & 1), abs=1e-6)

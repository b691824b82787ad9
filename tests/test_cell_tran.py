import os
import pathlib
import subprocess

import numpy as np
import pytest

from bench_script import load
from tanlay import RtzCell

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cell_tran.sp"

PERIOD = 162.76e-9
START = 10e-9
EDGE = 0.2e-9
END = START + 6 * PERIOD + 4e-9
VDD = 1.08
UNIT = 1.5e-6


@pytest.fixture(scope="module")
def bench():
    module = load("cell_tran")
    return module


# synthetic waveforms
# Everything is piecewise linear, and every corner is a time point, so the
# charges that the post script integrates are exact.

def ramp(time, begin):
    return np.clip((time - begin) / EDGE, 0.0, 1.0)


def held(time, bits, offset):
    """Bit of each period, switching at offset after each period's rising edge."""
    index = np.floor((time - START - offset) / PERIOD).astype(int)
    values = np.zeros_like(time)
    inside = (index >= 0) & (index < len(bits))
    values[inside] = np.array(bits)[index[inside]]
    return values


class Cell:
    """An ideal dual return-to-zero cell whose switches follow CLK after a delay."""

    def __init__(self, bits, weight=1, delay=1e-9, scale=1.0, latch_offsets=(-PERIOD / 4, PERIOD / 4)):
        self.bits = bits
        self.latch_offsets = latch_offsets
        self.weight = weight
        self.delay = delay
        self.scale = scale
        self.bumps = []
        self.dips = []
        self.extra_dump_falls = []

    def bump(self, output, period, charge):
        """Extra charge into an output, in the middle of a period."""
        begin = START + (period + 0.25) * PERIOD
        width = 10e-9
        self.bumps.append((output, begin, width, charge / width))

    def dip(self, tail, when, voltage):
        self.dips.append((tail, when, voltage))

    def events(self):
        times = []
        for k in range(8):
            rise = START + k * PERIOD
            times += [rise, rise + PERIOD / 2, rise + self.delay, rise + PERIOD / 2 + self.delay]
            times += [rise + offset - EDGE for offset in self.latch_offsets]
        for _, begin, width, _ in self.bumps:
            times += [begin, begin + width]
        for _, when, _ in self.dips:
            times.append(when)
        for fall in self.extra_dump_falls:
            times += [fall, fall + 2 * EDGE]
        return times

    def waves(self, cell, time):
        phase = sum(ramp(time, START + k * PERIOD + self.delay)
                    - ramp(time, START + (k + 0.5) * PERIOD + self.delay) for k in range(8))
        for fall in self.extra_dump_falls:
            phase = phase + ramp(time, fall) - ramp(time, fall + 2 * EDGE)
        # subcell 1 takes its bit while it is on DUMP, subcell 2 likewise
        first = held(time, self.bits, self.latch_offsets[0])
        second = held(time, self.bits, self.latch_offsets[1])
        current = self.scale * self.weight * UNIT
        outa = current * (phase * first + (1 - phase) * second)
        outb = current * (phase * (1 - first) + (1 - phase) * (1 - second))
        for output, begin, width, level in self.bumps:
            shape = level * (ramp(time, begin) - ramp(time, begin + width))
            if output == "outa":
                outa = outa + shape
            else:
                outb = outb + shape
        tails = {"tail1": np.full_like(time, 0.47), "tail2": np.full_like(time, 0.47)}
        for tail, when, voltage in self.dips:
            tails[tail] = np.where(np.isclose(time, when, rtol=0, atol=1e-15), voltage, tails[tail])
        return {cell + "_sd1": 1.0 - phase, cell + "_sd2": phase, cell + "_q1": VDD * first, cell + "_q2": VDD * second,
                cell + "_outa": outa, cell + "_outb": outb,
                cell + "_tail1": tails["tail1"], cell + "_tail2": tails["tail2"]}


def waveforms(cells, end=END):
    """Column name -> array for both cells, on the union of their corners."""
    times = {0.0, end}
    for cell in cells.values():
        for event in cell.events():
            for point in (event, event + EDGE, event + 2 * EDGE):
                if 0 <= point <= end:
                    times.add(point)
    time = np.array(sorted(times))
    clk = VDD * sum(ramp(time, START + k * PERIOD) - ramp(time, START + (k + 0.5) * PERIOD) for k in range(8))
    result = {"time": time, "clk": clk}
    for name, cell in cells.items():
        result.update(cell.waves(name, time))
    return result


def ideal(bits=(0, 1, 0, 1, 1, 0)):
    return {"c": Cell(bits), "b": Cell(bits, weight=4)}


def write(folder, waves):
    """The waveforms as wrdata writes them, one time column under a header of names."""
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(folder / "cell_tran.txt", table, fmt="%.12e", header=" ".join(names), comments=" ")


# the deck

def bias_lines(deck):
    text = (ROOT / "benches" / deck).read_text()
    return [line for line in text.splitlines() if line.split()[:1]
            and line.split()[0].upper().startswith(("XR", "XVC", "VREFD", "IVC", "CVCAS"))]


@pytest.mark.parametrize("deck", ["cell_dc.sp", "cell_tran.sp"])
def test_both_cell_benches_include_the_one_bias_stand_in(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert text.count(".include $ROOT/benches/bias_standin.sp\n") == 1
    assert bias_lines(deck) == []
    assert len(bias_lines("bias_standin.sp")) == 18


# figures of the post script

def test_ideal_cell_reads_no_isi(bench):
    figures = bench.figures(waveforms(ideal()))
    for cell, weight in (("c", 1), ("b", 4)):
        assert figures[cell + "_isi_pct"] == pytest.approx(0, abs=1e-9)
        assert figures[cell + "_mean_ua"] == pytest.approx(1.5 * weight, rel=1e-3)
        assert figures[cell + "_tail_min_v"] == pytest.approx(0.47)
    # the linear handover leaves one eighth of an edge's charge in the next window
    leak = UNIT * EDGE / 8
    assert figures["c_wrong_pct"] == pytest.approx(100 * 2 * leak / (UNIT * PERIOD - leak), rel=1e-6)


@pytest.mark.parametrize("period", [3, 4])
def test_isi_just_past_the_limit_in_both_orders(bench, period):
    # 0.51% of a period's charge, added to the 1 after 0 or to the 1 after 1
    cells = ideal()
    charge = 0.0051 * UNIT * PERIOD
    cells["c"].bump("outa", period, charge)
    figures = bench.figures(waveforms(cells))
    after_one = figures["c_after1_fc"]
    assert figures["c_isi_pct"] == pytest.approx(100 * 1e15 * charge / after_one, rel=1e-6)
    assert figures["c_isi_pct"] > 0.5
    assert figures["b_isi_pct"] == pytest.approx(0, abs=1e-9)


def test_isi_just_inside_the_limit(bench):
    cells = ideal()
    cells["b"].bump("outa", 3, 0.0049 * 4 * UNIT * PERIOD)
    figures = bench.figures(waveforms(cells))
    assert 0.48 < figures["b_isi_pct"] < 0.5


@pytest.mark.parametrize("larger, smaller", [
    (("outa", 2), ("outb", 1)),
    (("outb", 1), ("outa", 2)),
])
def test_wrong_charge_takes_the_largest(bench, larger, smaller):
    cells = ideal()
    cells["c"].bump(larger[0], larger[1], 0.002 * UNIT * PERIOD)
    cells["c"].bump(smaller[0], smaller[1], 0.001 * UNIT * PERIOD)
    # the ideal handover adds at most 0.031% to any period
    assert bench.figures(waveforms(cells))["c_wrong_pct"] == pytest.approx(0.2, abs=0.035)


def test_wrong_charge_is_a_magnitude(bench):
    cells = ideal()
    cells["c"].bump("outa", 2, -0.003 * UNIT * PERIOD)
    figures = bench.figures(waveforms(cells))
    assert figures["c_wrong_pct"] > 0.25


def test_wrong_charge_just_past_the_limit(bench):
    # the ideal handover leaves some charge in period 2's OUTA, which the bump adds to
    waves = waveforms(ideal())
    edges = bench.switching_edges(waves["time"], waves["clk"], waves["c_sd1"])
    one = bench.charge(waves["time"], waves["c_outa"], edges[4], edges[5])
    leak = bench.charge(waves["time"], waves["c_outa"], edges[2], edges[3])
    past, inside = ideal(), ideal()
    past["c"].bump("outa", 2, 0.00101 * one - leak)
    inside["c"].bump("outa", 2, 0.00099 * one - leak)
    assert 0.1 < bench.figures(waveforms(past))["c_wrong_pct"] < 0.102
    assert 0.098 < bench.figures(waveforms(inside))["c_wrong_pct"] < 0.1


def test_wrong_charge_only_in_isolated_bits(bench):
    # periods 3 and 5 follow a bit change but are not isolated bits, and
    # period 4 follows none, so none of them is counted
    cells = ideal()
    cells["c"].bump("outb", 3, 0.002 * UNIT * PERIOD)
    cells["c"].bump("outa", 5, 0.002 * UNIT * PERIOD)
    cells["b"].bump("outb", 4, 0.002 * 4 * UNIT * PERIOD)
    figures = bench.figures(waveforms(cells))
    assert figures["c_wrong_pct"] < 0.04
    assert figures["b_wrong_pct"] < 0.04


@pytest.mark.parametrize("lower, higher", [("tail1", "tail2"), ("tail2", "tail1")])
def test_lowest_cascode_drain_in_both_orders(bench, lower, higher):
    cells = ideal()
    cells["b"].dip(lower, START + 2.3 * PERIOD, 0.31)
    cells["b"].dip(higher, START + 4.1 * PERIOD, 0.35)
    # before the first window the cell is still settling
    cells["b"].dip(higher, 2e-9, 0.1)
    figures = bench.figures(waveforms(cells))
    assert figures["b_tail_min_v"] == pytest.approx(0.31)
    assert figures["c_tail_min_v"] == pytest.approx(0.47)


@pytest.mark.parametrize("scale, works", [(0.49, False), (0.51, True), (1.99, True), (2.01, False)])
def test_current_range_of_a_bit_one_period(bench, scale, works):
    cells = ideal()
    cells["b"].scale = scale
    if works:
        assert bench.figures(waveforms(cells))["b_mean_ua"] == pytest.approx(6 * scale, rel=1e-3)
    else:
        with pytest.raises(bench.BenchError, match="outside"):
            bench.figures(waveforms(cells))


@pytest.mark.parametrize("delay, works", [(2.9e-9, True), (3.1e-9, False)])
def test_dump_gate_must_follow_its_clock_edge(bench, delay, works):
    cells = ideal()
    cells["c"].delay = delay
    if works:
        assert bench.figures(waveforms(cells))["c_isi_pct"] == pytest.approx(0, abs=1e-9)
    else:
        with pytest.raises(bench.BenchError, match="no DUMP gate fall"):
            bench.figures(waveforms(cells))


def test_missing_last_edge_fails(bench):
    waves = waveforms(ideal(), end=START + 6 * PERIOD - 1e-9)
    with pytest.raises(bench.BenchError, match="6 rising CLK edges, expected 7"):
        bench.figures(waves)


def test_extra_dump_gate_fall_fails(bench):
    cells = ideal()
    cells["b"].extra_dump_falls.append(START + 1.75 * PERIOD)
    with pytest.raises(bench.BenchError, match="8 falls of the DUMP gate"):
        bench.figures(waveforms(cells))


def test_missing_dump_gate_fall_fails(bench):
    # a gate stuck on DUMP after the third edge
    waves = waveforms(ideal())
    stuck = waves["time"] > START + 3 * PERIOD - 1e-9
    waves["c_sd1"][stuck] = 1.0
    with pytest.raises(bench.BenchError, match="falls of the DUMP gate"):
        bench.figures(waves)


# the waveform file

def test_main_prints_every_figure(bench, tmp_path, capsys):
    write(tmp_path, waveforms(ideal()))
    assert bench.main(str(tmp_path)) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    for cell in ("c", "b"):
        for figure in ("after1_fc", "after0_fc", "isi_pct", "wrong_pct", "tail_min_v", "mean_ua"):
            assert "%s_%s" % (cell, figure) in names
    assert all(np.isfinite(float(line.split(" = ")[1])) for line in lines)


def test_missing_file_fails(bench, tmp_path, capsys):
    assert bench.main(str(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert "no waveform file" in captured.err


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("c_outa", "c_outx"), "no column c_outa"),
    (lambda text: "\n".join(text.splitlines()[:1]), "fewer than two"),
    (lambda text: "", "empty"),
    (lambda text: text.replace("e-", "x-", 1), "not a number"),
    (lambda text: text.rsplit(" ", 1)[0], "values, not"),
    (lambda text: text.replace(text.splitlines()[5].split()[3], "nan"), "not finite"),
    (lambda text: text.replace(" time ", " t "), "time column"),
])
def test_garbled_file_fails(bench, tmp_path, capsys, damage, message):
    write(tmp_path, waveforms(ideal()))
    path = tmp_path / "cell_tran.txt"
    path.write_text(damage(path.read_text()))
    assert bench.main(str(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert message in captured.err


def test_binary_file_fails(bench, tmp_path, capsys):
    (tmp_path / "cell_tran.txt").write_bytes(bytes(range(256)) * 4)
    assert bench.main(str(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1


# cross-checks in ngspice

IDEAL_DECK = """Ideal dual return-to-zero cells whose switches follow CLK by 1 ns
.param vdd=1.08 iu=1.5u period=162.76n half=81.38n edge=0.2n start=10n delay=1n

VCLK clk 0 pulse(0 {vdd} {start} {edge} {edge} {half-edge} {period})

* subcell 1 on its output, and the bits that the subcells hold
* Subcell 1 takes its bit a quarter period before the edge, subcell 2 a
* quarter period after it, each while it is on DUMP.
VON on 0 pulse(0 1 {start+delay} {edge} {edge} {half-edge} {period})
VBIT1 bit1 0 pwl(0 0
+ {start+0.75*period} 0 {start+0.75*period+edge} 1
+ {start+1.75*period} 1 {start+1.75*period+edge} 0
+ {start+2.75*period} 0 {start+2.75*period+edge} 1
+ {start+4.75*period} 1 {start+4.75*period+edge} 0)
VBIT2 bit2 0 pwl(0 0
+ {start+1.25*period} 0 {start+1.25*period+edge} 1
+ {start+2.25*period} 1 {start+2.25*period+edge} 0
+ {start+3.25*period} 0 {start+3.25*period+edge} 1
+ {start+5.25*period} 1 {start+5.25*period+edge} 0)

VOUTAC outac 0 0.6
VOUTBC outbc 0 0.6
VOUTAB outab 0 0.6
VOUTBB outbb 0 0.6
BAC outac 0 I = {iu} * (v(on) * v(bit1) + (1 - v(on)) * v(bit2))
BBC outbc 0 I = {iu} * (v(on) * (1 - v(bit1)) + (1 - v(on)) * (1 - v(bit2)))
BAB outab 0 I = {4*iu} * (v(on) * v(bit1) + (1 - v(on)) * v(bit2))
BBB outbb 0 I = {4*iu} * (v(on) * (1 - v(bit1)) + (1 - v(on)) * (1 - v(bit2)))
BSD sd1 0 V = 1 - v(on)
BSD2 sd2 0 V = v(on)
VTAIL tail 0 0.47

.control
set num_threads=1
tran 0.1n 990.56n 0 1n
let clk = v(clk)
let c_sd1 = v(sd1)
let c_sd2 = v(sd2)
let c_q1 = v(bit1)
let c_q2 = v(bit2)
let c_tail1 = v(tail)
let c_tail2 = v(tail)
let c_outa = -i(voutac)
let c_outb = -i(voutbc)
let b_sd1 = v(sd1)
let b_sd2 = v(sd2)
let b_q1 = v(bit1)
let b_q2 = v(bit2)
let b_tail1 = v(tail)
let b_tail2 = v(tail)
let b_outa = -i(voutab)
let b_outb = -i(voutbb)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata cell_tran.txt clk c_sd1 c_sd2 c_q1 c_q2 c_tail1 c_tail2 c_outa c_outb b_sd1 b_sd2 b_q1 b_q2 b_tail1 b_tail2 b_outa b_outb
.endc
.end
"""


def ngspice(folder, deck):
    (folder / "run.sp").write_text(deck)
    # the cell bench includes the bias stand-in from $ROOT, which signoff sets to the project's root
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, ROOT=str(ROOT)))
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    assert run.returncode == 0, log[-2000:]
    assert "error" not in log.lower(), log[-2000:]


def test_ideal_delayed_cell_reads_zero_isi(bench, tmp_path):
    ngspice(tmp_path, IDEAL_DECK)
    figures = bench.figures(bench.read_waveforms(tmp_path / "cell_tran.txt"))
    assert figures["c_isi_pct"] == pytest.approx(0, abs=0.01)
    assert figures["b_isi_pct"] == pytest.approx(0, abs=0.01)

    # Windows taken at the CLK pin would count the 1 ns delay as ISI.
    waves = bench.read_waveforms(tmp_path / "cell_tran.txt")
    edges = bench.crossings(waves["time"], waves["clk"], VDD / 2, rising=True)
    charges = [bench.charge(waves["time"], waves["c_outa"], edges[k], edges[k + 1]) for k in (3, 4)]
    assert 100 * abs(charges[1] - charges[0]) / charges[1] > 0.5


def spiceinit():
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    text = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    return text.replace("$PDK/", "ihp-sg13g2/") + "\nset num_threads=1\n"


def non_return_to_zero():
    """rtz_c with subcells that never return to DUMP, and the real rtz_b beside it.

    Each subcell's switches are driven by a second driver whose enable is tied
    high and whose dump phase is tied low, so they follow the latch outputs,
    and the DUMP switch is held off. The original drivers stay in place and
    keep the DUMP gate toggling, so the windows start where they would in the
    product.
    """
    lines = []
    for line in RtzCell(1, name="rtz_c").netlist().splitlines():
        words = line.split()
        if words[:1] in (["XSW1"], ["XSW2"]):
            subcell = words[0][-1]
            assert words[2:5] == ["SA" + subcell, "SB" + subcell, "SD" + subcell]
            words[2:5] = ["NA" + subcell, "NB" + subcell, "VSS"]
        elif words[:1] in (["XDR1"], ["XDR2"]):
            subcell = words[0][-1]
            assert words[1:3] == ["ON" + subcell, "DMP" + subcell]
            lines.append(" ".join(["XNR" + subcell, "VDD", "VSS"] + words[3:5]
                                  + ["NA" + subcell, "NB" + subcell, "ND" + subcell] + words[8:]))
        lines.append(" ".join(words))
    text = "\n".join(lines)
    assert text.count("XNR") == 2 and text.count(" NA1 NB1 VSS ") == 1 and text.count(" NA2 NB2 VSS ") == 1
    defined = set(line.split()[1] for line in lines if line.lower().startswith(".subckt"))
    for name, definition in RtzCell(4, name="rtz_b").subckts().items():
        if name not in defined:
            text += "\n" + definition
    return text + "\n"


def test_non_return_to_zero_cell_reads_isi(bench, tmp_path):
    (tmp_path / ".spiceinit").write_text(spiceinit())
    (tmp_path / "cells.spice").write_text(non_return_to_zero())
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    body = DECK.read_text().split("\n", 1)[1]
    deck = ("rtz_c without return to zero\n.lib %s mos_tt\n.lib %s mos_tt\n.lib %s res_typ\n.param vdd=%g\n"
            ".include cells.spice\n%s") % (models / "cornerMOSlv.lib", models / "cornerMOShv.lib", models / "cornerRES.lib",
                                          VDD, body)
    ngspice(tmp_path, deck)
    figures = bench.figures(bench.read_waveforms(tmp_path / "cell_tran.txt"))
    assert figures["c_isi_pct"] > 1.0


# latch timing

def test_latch_margin_of_the_ideal_cell(bench):
    # Both latches move a quarter period after their clock edge, and the DUMP
    # gates 1 ns after it. Each crossing is read half an edge off its step.
    figures = bench.figures(waveforms(ideal()))
    assert figures["c_latch_margin_ns"] == pytest.approx(1e9 * (PERIOD / 4 - 1e-9 - EDGE), abs=1e9 * EDGE)


@pytest.mark.parametrize("early", [0, 1])
def test_latch_margin_takes_the_least_in_both_orders(bench, early):
    # one latch moves 0.5 ns before its DUMP gate rises, which is a race
    offsets = [-PERIOD / 4, PERIOD / 4]
    offsets[early] = (-PERIOD / 2 if early == 0 else 0.0) + 0.5e-9
    cells = {"c": Cell((0, 1, 0, 1, 1, 0), latch_offsets=tuple(offsets)), "b": Cell((0, 1, 0, 1, 1, 0), weight=4)}
    figures = bench.figures(waveforms(cells))
    assert figures["c_latch_margin_ns"] == pytest.approx(-0.5 - 1e9 * EDGE, abs=1e9 * EDGE)
    assert figures["b_latch_margin_ns"] > 30


def test_latch_moves_before_the_first_window_are_left_out(bench):
    # the operating point may hold a latch in a state that it leaves at the first edge
    waves = waveforms(ideal())
    settling = waves["time"] < START + 0.2e-9
    waves["c_q2"][settling] = VDD
    figures = bench.figures(waves)
    assert figures["c_latch_margin_ns"] == pytest.approx(1e9 * (PERIOD / 4 - 1e-9 - EDGE), abs=1e9 * EDGE)

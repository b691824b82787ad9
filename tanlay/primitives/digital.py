"""Retiming latches, clock delay and switch drivers of a dual return-to-zero cell."""
from .base import Primitive, mos, renamed
from .gates import LOGIC_L, LOGIC_N, LOGIC_P, Inverter, Nand2


class RetimingLatch(Primitive):
    """Static latch, transparent while CKO is high (CKC its complement)."""

    ports = ("D", "Q", "QB", "CKO", "CKC", "VDD", "VSS")

    def __init__(self, n_w=LOGIC_N, p_w=LOGIC_P, length=LOGIC_L):
        self.n_w, self.p_w, self.length = n_w, p_w, length

    @property
    def cell_name(self):
        return "latch_n%d_p%d_l%d" % (self.n_w, self.p_w, self.length)

    def devices(self):
        n, p, l = self.n_w, self.p_w, self.length
        return [
            # input transmission gate
            mos("TN", "nmos", n, l, "X", "CKO", "D"),
            mos("TP", "pmos", p, l, "X", "CKC", "D"),
            # forward inverter
            mos("IN", "nmos", n, l, "QB", "X", "VSS"),
            mos("IP", "pmos", p, l, "QB", "X", "VDD"),
            # clocked feedback, on while the latch holds
            mos("FN1", "nmos", n, l, "X", "QB", "FN"),
            mos("FN2", "nmos", n, l, "FN", "CKC", "VSS"),
            mos("FP1", "pmos", p, l, "X", "QB", "FP"),
            mos("FP2", "pmos", p, l, "FP", "CKO", "VDD"),
            # output
            mos("ON", "nmos", n, l, "Q", "QB", "VSS"),
            mos("OP", "pmos", p, l, "Q", "QB", "VDD"),
        ]


class ClockDelay(Primitive):
    """Inverter chain that makes the latch clock CKD and its complement CKDB from CLK."""

    ports = ("CLK", "CKD", "CKDB", "VDD", "VSS")

    def __init__(self, stages=4, delay_l=2000):
        if stages < 2 or stages % 2:
            raise ValueError("the clock delay needs an even number of stages, 2 or more")
        self.stages, self.delay_l = stages, delay_l

    @property
    def cell_name(self):
        return "clock_delay_s%d_l%d" % (self.stages, self.delay_l)

    def devices(self):
        devices = []
        previous = "CLK"
        for index in range(self.stages):
            if index == self.stages - 1:
                out = "CKD"
            elif index == self.stages - 2:
                out = "CKDB"
            else:
                out = "DL%d" % (index + 1)
            length = self.delay_l if 0 < index < self.stages - 2 else LOGIC_L
            devices += renamed(Inverter(length=length).devices(), "I%d" % index,
                               {"A": previous, "Y": out, "VHI": "VDD"})
            previous = out
        return devices


class PhaseGenerator(Primitive):
    """Enable and dump phases of both subcells from CLK and CLKB.

    Each pair of phases comes from two cross-coupled NAND gates, so the phase
    that rises always does so before its partner falls. Through the drivers
    this keeps at least one switch of a subcell on across every clock edge.
    """

    ports = ("CLK", "CLKB", "ON1", "DMP1", "ON2", "DMP2", "VDD", "VSS")

    @property
    def cell_name(self):
        return "phase_generator"

    def parts(self):
        nand = Nand2()
        return [
            ("P1", nand, {"A": "CLKB", "B": "DMP1", "Y": "ON1"}),
            ("Q1", nand, {"A": "CLK", "B": "ON1", "Y": "DMP1"}),
            ("P2", nand, {"A": "CLK", "B": "DMP2", "Y": "ON2"}),
            ("Q2", nand, {"A": "CLKB", "B": "ON2", "Y": "DMP2"}),
        ]


class SwitchDriver(Primitive):
    """Gate drive of one subcell's three switches, high level VSWH.

    SA = EN and BIT, SB = EN and not BIT, SD = DMP, each as a NAND into an
    inverter that runs from VSWH. The dump gate goes through a NAND with one
    input tied high so that all three paths have the same delay.
    """

    ports = ("EN", "DMP", "BIT", "BITB", "SA", "SB", "SD", "VSWH", "VDD", "VSS")

    def __init__(self, weight=1):
        self.weight = weight
        self.n_w = 500 if weight == 1 else 1000
        self.p_w = 1000 if weight == 1 else 2000

    @property
    def cell_name(self):
        return "switch_driver_n%d_p%d" % (self.n_w, self.p_w)

    def parts(self):
        nand = Nand2()
        drive = Inverter(n_w=self.n_w, p_w=self.p_w)
        return [
            ("GA", nand, {"A": "EN", "B": "BIT", "Y": "NA"}),
            ("GB", nand, {"A": "EN", "B": "BITB", "Y": "NB"}),
            ("GD", nand, {"A": "DMP", "B": "VDD", "Y": "ND"}),
            ("DA", drive, {"A": "NA", "Y": "SA", "VHI": "VSWH"}),
            ("DB", drive, {"A": "NB", "Y": "SB", "VHI": "VSWH"}),
            ("DD", drive, {"A": "ND", "Y": "SD", "VHI": "VSWH"}),
        ]

"""Static CMOS gates used by the cell's clocking and drivers."""
from .base import Primitive, mos

LOGIC_N = 500
LOGIC_P = 1000
LOGIC_L = 130


class Inverter(Primitive):
    ports = ("A", "Y", "VHI", "VDD", "VSS")

    def __init__(self, n_w=LOGIC_N, p_w=LOGIC_P, length=LOGIC_L):
        self.n_w, self.p_w, self.length = n_w, p_w, length

    @property
    def cell_name(self):
        return "inv_n%d_p%d_l%d" % (self.n_w, self.p_w, self.length)

    def devices(self):
        return [mos("N", "nmos", self.n_w, self.length, "Y", "A", "VSS"),
                mos("P", "pmos", self.p_w, self.length, "Y", "A", "VHI")]


class Nand2(Primitive):
    ports = ("A", "B", "Y", "VDD", "VSS")

    def __init__(self, n_w=LOGIC_N, p_w=LOGIC_P, length=LOGIC_L):
        self.n_w, self.p_w, self.length = n_w, p_w, length

    @property
    def cell_name(self):
        return "nand2_n%d_p%d_l%d" % (self.n_w, self.p_w, self.length)

    def devices(self):
        return [mos("NA", "nmos", self.n_w, self.length, "Y", "A", "X"),
                mos("NB", "nmos", self.n_w, self.length, "X", "B", "VSS"),
                mos("PA", "pmos", self.p_w, self.length, "Y", "A", "VDD"),
                mos("PB", "pmos", self.p_w, self.length, "Y", "B", "VDD")]

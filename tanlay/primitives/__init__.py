from .analog import CascodeMirror, SteeringPair
from .base import Primitive, PrimitiveError
from .digital import ClockDelay, PhaseGenerator, RetimingLatch, SwitchDriver
from .gates import Inverter, Nand2
from .rtz import RtzCell

__all__ = ["CascodeMirror", "SteeringPair", "ClockDelay", "PhaseGenerator", "RetimingLatch", "SwitchDriver",
           "Inverter", "Nand2", "RtzCell", "Primitive", "PrimitiveError"]

from .analog import CascodeMirror, SteeringPair
from .base import Primitive, PrimitiveError
from .digital import ClockDelay, RetimingLatch, SwitchDriver
from .gates import Inverter, Nand2
from .rtz import RtzCell

__all__ = ["CascodeMirror", "SteeringPair", "ClockDelay", "RetimingLatch", "SwitchDriver",
           "Inverter", "Nand2", "RtzCell", "Primitive", "PrimitiveError"]

"""Layout primitives for IHP SG13G2 on laygo2, and the dual return-to-zero DAC cells built from them."""
from .guardring import GuardRing
from .placement import CentroidArray
from .primitives import CascodeMirror, ClockDelay, RetimingLatch, RtzCell, SteeringPair, SwitchDriver

__all__ = ["CascodeMirror", "CentroidArray", "ClockDelay", "GuardRing", "RetimingLatch", "RtzCell", "SteeringPair",
           "SwitchDriver"]

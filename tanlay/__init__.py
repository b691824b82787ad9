"""Layout primitives for IHP SG13G2 on laygo2, and the dual return-to-zero DAC cells built from them."""
from .primitives import CascodeMirror, ClockDelay, RetimingLatch, RtzCell, SteeringPair, SwitchDriver

__all__ = ["CascodeMirror", "ClockDelay", "RetimingLatch", "RtzCell", "SteeringPair", "SwitchDriver"]

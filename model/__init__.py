"""Python reference model of the DAC's digital side."""
from .digital import (B_LINES, C_LINES, X_MAX, X_MIN, Modulator, Scrambler, Splitter, Streams, modulate,
                      pairs, quantize, round_half_up, run, scramble, split, swap, thermometer, units)
from .spectrum import (FS, RECORD, SETTLE, closed_form_snr_db, output, power_spectrum, sine_fit_power, snr,
                       tone)

__all__ = [
    "B_LINES", "C_LINES", "X_MAX", "X_MIN", "Modulator", "Scrambler", "Splitter", "Streams", "modulate", "pairs",
    "quantize", "round_half_up", "run", "scramble", "split", "swap", "thermometer", "units",
    "FS", "RECORD", "SETTLE", "closed_form_snr_db", "output", "power_spectrum", "sine_fit_power", "snr", "tone",
]

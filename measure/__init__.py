from .pulses import Pulse, delay, edges, flag_order, held_value, peak_errors, true_peak, worst
from .waveform import WaveformError, read_waveform

__all__ = ["Pulse", "WaveformError", "delay", "edges", "flag_order", "held_value", "peak_errors",
           "read_waveform", "true_peak", "worst"]

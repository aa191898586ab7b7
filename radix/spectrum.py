import numpy as np


def sndr(record, cycles):
    """SNDR in dB of a coherent record: the tone in bin `cycles`, everything else but DC as error."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 8 or not np.all(np.isfinite(record)):
        raise ValueError("need a finite record of at least 8 samples")
    if not 0 < cycles < record.size / 2 or np.gcd(int(cycles), record.size) != 1:
        raise ValueError("cycles must be prime to the record length and below Nyquist")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    signal = power[cycles]
    error = power[1:].sum() - signal
    if error <= 0:
        raise ValueError("no error power: the record is a pure tone")
    return float(10 * np.log10(signal / error))

"""ISETWIN loop model and waveform measurements."""

"""euptrim's own measurements: DAC linearity, trim-code steps, and figures read from transient
waveforms (reset-to-DONE cycles, trim-word changes, settling). Each function fails loudly on a
missing or garbled input; none returns a default figure."""

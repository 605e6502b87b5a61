Frequency of a VCO that does not start
======================================

Failure
-------

The planted fault that wires each pair gate to its own drain could not be caught by the
``function_tt`` row. The measurement refused the flat output as a waveform with no settled
oscillation and printed no frequency, and a run that gives no figure is an error, not a failed
row.

Fix
---

The start-up post now tells a dead oscillator from an unreadable waveform. When the buffer's
differential output stays within a 2 mV band over the whole measuring window, no cycle is
counted, and the bench prints a frequency of 0 GHz and the output's half peak-to-peak, which
fail their rows. A waveform that moves but does not settle, a drifting VT and a garbled file
still give no figure and fail the run.

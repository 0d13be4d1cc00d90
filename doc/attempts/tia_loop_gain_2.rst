TIA loop gain at 100 kHz, attempt 2: load-cancellation pair
===========================================================

Change: a cross-coupled pair cancelling part of the first stage's load conductance.
Figure: 29.6 dB at the worst corner (stability testbench, t_tia_100k_db, schematic), against at least 30 dB.
Run: a trial in a working copy during the design of the TIA op-amp; the figure is the one written into the
open-items list at the time.

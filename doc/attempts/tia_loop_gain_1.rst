TIA loop gain at 100 kHz, attempt 1: the first cell
===================================================

Change: none yet; the first TIA op-amp cell as drawn up, with 45 dB of differential gain in the channel at
tt_1v20_27, measured when the row was written.
Figure: 24.2 dB at the worst corner (stability testbench, t_tia_100k_db, schematic), against at least 30 dB.
Run: a run in a working copy during the design of the TIA op-amp; the figure is the one written into the
open-items list at the time.

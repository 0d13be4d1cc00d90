TIA op-amp gain at DC, attempt 2: cross-coupled pair on the first stage
=======================================================================

Change: a small cross-coupled NMOS pair across the first stage's outputs, cancelling about 40% of their output
conductance while keeping at least 2.29 times from latching over the nine corners.
Figure: 51.4 dB at tt_1v20_27 (stability testbench, a_tia_dc_db, schematic), against at least 60 dB.
Run: a trial in a working copy during the design of the TIA op-amp; the pair is kept in the present cell.
Why it fell short: more cancellation brings the pair near latching at a corner or in mismatch.

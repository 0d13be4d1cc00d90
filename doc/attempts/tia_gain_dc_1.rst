TIA op-amp gain at DC, attempt 1: longer first-stage loads
==========================================================

Change: the first stage's NMOS loads from 1 um to 3 um long, at the same current.
Figure: 47.6 dB at tt_1v20_27 (stability testbench, a_tia_dc_db, schematic), against at least 60 dB.
Run: a trial in a working copy during the design of the TIA op-amp; its netlist was not committed, and the figure
is the one written into the design notes and the open-items list at the time.
Why it fell short: the kit's NMOS loads reach gm/gds of only 25 to 45 at any length from 2 to 8 um.

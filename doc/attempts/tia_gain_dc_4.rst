TIA op-amp gain at DC, attempt 4: class-AB output, 2 um output devices, larger load-cancellation pair
=====================================================================================================

Change: the output PMOS driven in phase with the NMOS, half through a capacitive level shift and half from the
CMFB's pcm line; the output NMOS 54/2 um at the loads' 2 um length; the cross-coupled pair resized to 0.65/2 um,
about half of the first stage's output conductance, which keeps it about 2x from latching on the schematic.
Figures: 54.4 dB at tt_1v20_27, 53.4 dB at ss_1v08_m40 and 53.6 dB at ff_1v32_85 (stability testbench,
a_tia_dc_db, extracted TIA op-amp, ``signoff run --only spec`` at commit f3fce78), against at least 60 dB.
Why it fell short: the capacitive shift adds nothing at DC, so the output stage still gives about 14 dB into the
network, and a larger cancelling pair would come closer than 2x to latching. The pair's latching margin was
estimated from the DC gain with and without the pair on the schematic, not from mismatch samples.

TIA op-amp gain at DC, attempt 3: longer pair and more output current
=====================================================================

Change: the input pair to 400/1.2 um (32 fingers) with a 200 uA tail, and 45/1 um output devices.
Figures: 53.2 dB at tt_1v20_27, 51.1 dB at ss_1v08_m40 and 53.4 dB at ff_1v32_85 (stability testbench,
a_tia_dc_db, extracted TIA op-amp, signoff run at commit ed77238), against at least 60 dB.
Why it fell short: cascoded loads do not fit under the NMOS output stage at ff_1v32_85, where the first stage's
outputs sit at 0.30 V, and the second stage drives the 2.7 kOhm that the network leaves.

TIA loop gain at 100 kHz, attempt 3: the present cell
=====================================================

Change: the input pair to 400/1.2 um with a 200 uA tail, and 45/1 um output devices.
Figures: 29.1 dB at ss_1v08_m40, 31.6 dB at tt_1v20_27 and 32.5 dB at ff_1v32_85 (stability testbench,
t_tia_100k_db, extracted TIA op-amp, signoff run at commit ed77238, and again in the run of .ci/run at commit
6203c43), and 27.3 dB at the crossing corner ss_1v08_85 (signoff sim of the stability testbench, extracted).
Why it fell short: more output current would pass the 0.9 mA limit on the hold current (0.784 mA at tt_1v20_27).

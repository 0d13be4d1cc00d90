TIA loop gain at 100 kHz, attempt 4: class-AB output
====================================================

Change: the output PMOS driven in phase with the NMOS, half through a capacitive level shift with its corner near
19 kHz and half from the CMFB's pcm line, with the output current set by the tail through loads of the output
devices' length.
Figures: 31.5 dB at tt_1v20_27, 30.7 dB at ss_1v08_m40 and 32.0 dB at ff_1v32_85 (stability testbench,
t_tia_100k_db, extracted TIA op-amp, ``signoff run --only spec`` at commit f3fce78), against at least 30 dB. The
row is met. The Miller capacitance grew from 1.8 to 4.6 pF per side for 45 degrees with 42 pF of Cf, which took
about 2 dB of the class-AB gain back.

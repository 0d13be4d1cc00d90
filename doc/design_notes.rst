Design notes
============

Headroom at ss_1v08_m40
-----------------------

Every common mode of the channel is vcm, which the bias cell makes as vdd minus 10 uA through 18 kOhm of rppd minus
the |Vgs| of a 10/1 um PMOS diode. It tracks both the supply and the PMOS threshold. In the ``signoff run`` at
commit 8665b60 (schematic), the AC testbench at ss_1v08_m40, rerun with its node voltages printed, gave vcm =
0.302 V.

We chose split gm tails with the degeneration resistor between the sources, and an integrator output stage that
swings low, with no level shift. The estimate on paper for the full correction range of 15 uA at the lowest Gm
(about 70 uS) is as follows.

- The held voltages swing by 107 mV per side, so a gm gate reaches 0.41 V. The 24/0.3 um input device sits in its
  own well, and its |Vgs| is about 0.48 V at 20 uA, so the source sits near 0.89 V. That leaves about 0.19 V
  across the 20/2 um tail at 1.08 V, against a saturation voltage near 0.15 V. The AC testbench of the ``signoff run`` at
  commit 8665b60, rerun at ss_1v08_m40 with its held node voltages printed (10 uA of correction), had the gates at
  0.372 and 0.268 V and the sources at 0.846 and 0.795 V, which is 0.23 V across the tighter tail.
- The integrator's lower output reaches 0.30 - 0.107 = 0.195 V. Its 24/0.5 um NMOS carries 40 uA in moderate
  inversion, with a saturation voltage near 0.1 V.
- With the 10 mV source offset of the channel testbench, its ss_1v08_m40 run in the same ``signoff run`` held
  v(hp, hn) = 104 mV, which is 52 mV per side, and left a residual of 0.16 mV.

The sampled corner runs of the residual at ss_1v08_m40 show the margins with mismatch.

Design failures
---------------

First gm cut gave half the planned Gm
   The first gm had 8/1 um input devices with their wells at vdd. The channel testbench at tt_1v20_27
   (``signoff sim``, schematic, before the first commit of the channel) held 199 mV for a
   10 uA correction, a Gm of 50 uS, which halved the loop gain and doubled the loop time constant. Body effect and
   strong inversion made 2/gm about 15 kOhm, beside the 4.8 kOhm of degeneration. We put each input device in its
   own well at its source, widened it to 30/1 um and cut the degeneration to 2.6 kOhm. The same run then held
   105 mV, a Gm of 95 uS, and the cancellation time fell from 21.8 us to 11.1 us.

Flag measurement could read the next run's strobe
   The first flag measurement looked for the first strobe after each switch opening. A run that skipped its test
   would have been judged at the following run's strobe. The measurement now requires the strobe before busy
   falls, and fails the run otherwise. A test with a missing strobe covers it.

Operating point failed at ss_1v08_m40
   Every testbench at ss_1v08_m40 needed ngspice's transient fallback for its operating point, and the stability
   testbench, whose 1 F and 1 GH probes hold nodes still in a transient, read 0 degrees for all loops. Removing
   one block at a time showed the cause in the window comparator. While it is off, the source of its bias diode
   floated between the open enable switch and the diode. A keeper PMOS now holds that node at vdd while the
   comparator is off, so the diode keeps its 10 uA and the mirrors need no wake time. Every operating point of the
   stability and AC testbenches at ss_1v08_m40 then converged by gmin stepping alone. The transient
   testbenches, which start in hold, still needed the fallback, because the hold capacitors float behind the open
   switches. They now start at 0.3 V by an initial condition, and converged by gmin stepping at tt_1v20_27.

TIA common-mode loop had 24 degrees of margin
   The stability testbench at tt_1v20_27 gave the TIA common-mode loop 23.9 degrees at 17 MHz. The CMFB mirror
   node drove the gates of both 26/2 um first-stage loads, about 0.7 pF, and its pole sat below the crossover.
   Each load is now a 4/2 um part on the mirror node and a 22/2 um part behind a 620 kOhm and 2 pF low-pass, so
   the loop gain above 650 kHz and the load on the node both fall by the same ratio. At DC the whole load still
   follows the CMFB. A first try biased the large part from a fixed mirror, and the op-amp then latched with both
   outputs at vdd, because the anti-latch injection could not pull the first stage up against it. With the new
   transconductor below, the margin is 55, 59 and 50 degrees at tt_1v20_27, ss_1v08_m40 and ff_1v32_85 (the
   ``signoff run`` at commit 8665b60, schematic). The slow part adds a 1.2 us time constant, so the power-up
   settling time rose from 2.6 us to 10.1 us at worst (ss_1v08_m40), against 20 us.

Transconductor CMFB had less than unity loop gain
   The gm outputs sit on the TIA inputs, whose common-mode impedance is only Rf to the common-mode-held TIA
   outputs. A sense pair feeding a diode mirror gave a loop gain of -6 dB at every frequency, so the CMFB held
   nothing and the stability row read 0 degrees with no crossing. The sense pair now works into a mirror load at
   the sink gates, with 5 pF there for the dominant pole. The loop crosses near 0.5 MHz with 88, 83 and 92 degrees
   at tt_1v20_27, ss_1v08_m40 and ff_1v32_85 (the same run).

Held gm gates moved at ff_1v32_85
   The AC and noise testbenches at ff_1v32_85 refused their figures, because the held gates moved 1.04 mV from the
   loop point against their 1 mV check. Gate tunnelling of the 30/1 um input pair at 85 C was the largest leak on
   C_H. A 24/0.3 um pair has a quarter of the gate area, and the degeneration resistor went from 10 to 18.4 um to
   keep Gm near 100 uS. The held gates then moved 0.38 mV, and the hold drift at ff_1v32_85 fell from 0.90 mV to
   0.27 mV (the same run). The smaller pair has more flicker noise. A 12/0.5 um pair, tried first, met the leakage budget
   but raised the input noise at ff_1v32_85 to 3.2 pA/rtHz. The held pair is unbalanced, so noise common to both
   tails also reaches the output. With the 24/0.3 um pair, 2 um tail mirrors and a 200 kOhm and 10 pF filter on
   the tail bias, the input noise at ff_1v32_85 is 2.86 pA/rtHz (the same run), where the first cell gave
   2.95 pA/rtHz.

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

TIA op-amp
----------

The TIA op-amp is a two-stage Miller amplifier with a PMOS input pair (400/1.2 um, 200 uA) and a class-AB output.
Its figures below come from the ``signoff run --only spec`` at commit 5229fc1, with the op-amp extracted from its
layout and the other blocks as schematics.

- The first-stage loads are 2 um long like the output NMOS (54/2 um), so the output current is a fixed multiple of
  the tail current and does not follow the loads' Vgs. Half of each load is self-biased from the first stage's
  common mode through 1.6 MOhm, and half is driven by the CMFB error node na. The self-biased half keeps the first
  stage latch-free: with the pair cut off, the loads turn off and the 4 uA injectors lift x1. Its sense node x1cm
  has 5 pF to a replica of its own level (4 uA into a diode at the loads' density), so above about 40 kHz the
  loads' gates hold still while x1 moves in common mode, and the loads' mismatch does not turn that move
  differential (the failure note on supply rejection with mismatch below).
- Half of each output PMOS follows x1 through 4.8 pF and takes its DC from pcm through 0.8 MOhm, a corner near
  40 kHz. The other half takes pcm directly, so the CMFB reaches the output without the shift's delay. pcm is a
  diode fed from na, so the PMOS current follows the NMOS current through the CMFB.
- The CMFB senses the outputs through 200 kOhm and 0.5 pF a side and compares them with vcm through a 350 kOhm and
  7 pF low-pass (65 kHz). vcm follows the supply by design, and without the filter the output common mode followed
  its ripple at +2.3 to +4.4 dB. The gm cell's CMFB, which holds the TIA inputs, takes its reference through the
  same low-pass, so the two ends of Rf ripple alike.
- The Miller network is 3.1 pF with about 1 kOhm per side in every mode. An nc input adds 1.5 pF for the narrow
  modes, 4.6 pF in all, which sets 45 degrees or more with 42 pF of Cf, where the feedback factor is near 0.9. Its
  switch, 10/0.13 um and 240 to 340 Ohm, sits at the output, whose common mode is VCM (0.3 V at ss_1v08_m40), because
  at x1, near mid-supply, an NMOS switch would barely turn on. Off, a small switch ties the section's plates
  together, so it neither holds charge nor loads x1. ``keihold_core`` ties nc low, the setting of the default mode.
  The switch's resistance is from an ngspice operating point of the device alone at each corner's VCM, at no commit.
- hb doubles the tail and adds self-biased load for the extra 100 uA a side. The op-amp's own unity-gain frequency
  with its load is 61 MHz normal and 129 MHz high at tt_1v20_27 (normal with the narrow modes' section on; ``signoff
  sim`` of the stability testbench at commit 5229fc1, extracted).

The rows this op-amp sets read as follows. The hold current is 0.74 to 0.84 mA over the three corners, of which the
op-amp draws 654 to 749 uA. The loop gain at 100 kHz is 32.4 to 33.6 dB and the DC gain 53.4 to 54.4 dB. The margins
are 90.0 deg differential with the channel's 500 Ohm source per side, 47.2 deg common mode, 50.1 deg in the
narrowest mode and 52.7 deg in the widest, each at its worst corner; the common-mode margin was 65.2 deg with all
4.6 pF of Miller capacitance in the default mode, and it falls with the Miller capacitance because the CMFB acts
through the same second stage. With the 2 pF source alone the default mode's differential margin is much smaller,
because without the 500 Ohm the feedback factor near crossover rises toward Cf/(Cf + 2 pF), and it is not given
here. The output swing is at least 0.78 V peak at 1 dB compression. With no held correction (no source offset) the
PSRR is 94.3 dB at worst with no mismatch and 45.1 dB at worst over 24 mismatch samples, and the output common mode
ripples at -4.2 to -6.7 dB of the supply. The input noise is 2.53 pA/rtHz at worst, of which the op-amp gives 0.87.
The power-up settles in 12.0 to 15.7 us.

With a held correction the differential rejection is far lower, and it falls as the correction grows. The held gm
gates follow the supply in common mode, with vcm, and the gm pair, unbalanced by the correction, turns that
common-mode move into a differential correction current. No testbench measures it, so it is not given here.

The transistor two-tone testbench (``signoff sim`` of iip3_tran at commit 898c5f4, previous op-amp, and at commit
d6203e1, the class-AB op-amp with 4.6 pF) reads the out-of-band IIP3 from -36 and -42 dBm tones, where the IM3
slope is within 3 +- 0.15 at every corner. At -30 dBm the slope reached 3.59 at ss_1v08_m40. Replacing devices by
their small-signal equivalents in a copy of the tt_1v20_27 run on the previous op-amp's schematic showed where the
IM3 comes from. The input pair left alone gave 934 uV, M5 and M6 alone 272 uV, the loads and cross pair alone
14 uV, and none of them 1.7 uV, against 828 uV with all. About 20 and 26 mV of the two tones sit across the
weak-inversion pair, because the op-amp has only 14 and 11 dB of first-stage gain at 10 and 19.9 MHz. The previous
op-amp gave 0.4 dBm at tt_1v20_27; the class-AB op-amp with 4.6 pF in every mode gave -6.0 dBm at tt_1v20_27 and
-5.5 at ss_1v08_m40, because that capacitance lowered its gain at 10 MHz. A wider linear range at the input costs
either current, which the hold-current row has no room for, or degeneration noise, which the op-amp's 0.9 pA/rtHz
budget has no room for. So the gain at 10 MHz is where the op-amp was made more linear: the 1.5 pF that only the
narrow modes need is now switched in by nc, and the default mode keeps 3.1 pF. On the schematic at tt_1v20_27 the
IM3 at -36 dBm fell from 415 to 236 uV and the IIP3 rose from -5.7 to -3.3 dBm (``signoff sim``, at no commit); a
first version that held the section's output plate at vss when off, and so hung 1.5 pF on x1, gave -4.1 dBm. The
extracted figures are -3.7, -3.2 and -4.4 dBm at tt_1v20_27, ss_1v08_m40 and ff_1v32_85 (commit 5229fc1), with
slopes of 3.006 to 3.010. The stretch row of 9 dBm stays unmet. The stretch bandwidth at ss_1v08_m40 rose with it
from 1.50 to 1.67 MHz.

TIA op-amp layout
-----------------

``layout/tia_opamp.py`` reads the devices, sizes and nets from ``cells/tia_opamp.sp``, checks them against its one
table of sizes, and places the kit's PCells in rows, bottom to top: NMOS on the substrate tie, PMOS on vdd, the CMFB
pair on its sa well, the input pair on its tail well, the rppd row and two MIM rows. Every shape passes through one
function that mirrors it about the input pair's axis, and each n-side device is the mirror image of its p-side twin
in every row, resistors and capacitors included. Shared devices sit on the axis, and the two halves of the CMFB
reference's resistor and capacitor sit one each side. Each row has a channel of Metal2 tracks above it. Side pairs of
nets (inp and inn, x1p and x1n, outp and outn, pgp and pgn, zp and zn, zcp and zcn) run on tracks of equal length at
mirrored places, each between two tie tracks so that both nets of a pair have the same neighbours. Shared nets run on
Metal3 trunks in a band on the axis, and side nets on trunks at mirrored places beyond the rows. Ports are labelled
on Metal1 at the foot of their trunks.

The input pair is drawn as units of two fingers in the order D ABBA ABBA ... D, with a dummy unit at each end whose
gate, drain and source sit on the tail. The script computes both devices' centroids and stops unless they coincide
within 10 nm. Every PMOS well sits on its device's bulk net, and the script stops if a device's bulk is not its
well's tie. Long rppd resistors are drawn as series bars, joined alternately at the top and the bottom, which LVS
merges back.

From the extracted netlist of the ``signoff run`` of the TIA op-amp's configuration at commit 5229fc1, read with
``scripts/net_caps.py``, each side pair's total capacitance is within 1.7% (inp 157.7 against inn 155.0 fF, x1p 358.5
against 357.8, outp 233.4 against 232.9, pgp and pgn 129.7 each). Each shared net couples to the two sides within 1.1
fF of each other: x1cm 67.0 each, cms 3.4 against 4.3, vcm 1.2 against 0.2, pcm 7.8 against 7.2, na 0.9 each, lrep
19.5 against 20.5. The cell measures 347.1 by 313.9 um, 108,950 um2; the replica, its 5 pF and the narrow modes'
switches added 7,300 um2.

Offset loop and restart
-----------------------

The integrator integrates on the hold capacitors. C_H (20 pF a side) sits between the integrator's summing node and
the gm gate, and R_int is 175 kOhm a side, so tau_int stays 3.5 us. The sample switch joins the integrator's output
to the held node in LOOP. In hold and through the WAKE preset the integrator op-amp ties its inputs and outputs to
vcm, so the correction is the charge on C_H, and WAKE leaves it alone. A restart therefore resumes from the held
correction, and a changed offset is cancelled from there.

Returning the summing plates to vcm at the end of a run also moves the held voltage by the integrator's own offset,
so the held output keeps (1 - 2*Rf*Gm) of that offset, about 8%, instead of all of it. The channel testbench at
tt_1v20_27 (``signoff sim`` at commit 2115fb2, schematic cells, extracted TIA op-amp) gave a residual of 0.047 mV
and 0.063 mV sigma over its 8 samples, where the previous integrator gave 0.65 to 0.71 mV (``make mismatch`` at
commit 82b079e). The integrator's loads were therefore left at 16/4 um, which keeps their ff headroom as it was.
The tie is a transmission gate of about 300 Ohm, because its thermal noise reaches the gm gates through C_H. The
noise testbench's remainder term rose to 0.29 pA/rtHz and the total at tt_1v20_27 reads 2.31 pA/rtHz (same commit).

Over 64 mismatch samples at tt_1v20_27 (``signoff sim`` of the channel testbench with 64 samples at commit 0763609,
the circuit of 2115fb2) the signed residual had a sigma of 0.112 mV and its worst sample was -0.461 mV.

The restart testbench runs the whole channel with the sequencer through a cancellation of the 10 mV source, unchanged
starts from hold, from TEST and with the integrator's output forced to zero and to the opposite full scale, changed
starts (to -10 mV, and one 20 us into LOOP), and cancellations at +15 and -15 uA each followed by an unchanged start.
At tt_1v20_27 (``signoff sim`` while the testbench was written, at no commit) every changed restart cancelled within 25.6 us, but every
unchanged one moved the output by 12.3 to 13.0 mV, and 18.0 mV at +-15 uA, against 10 (the failure note below).
The start-up testbench cancels from C_H at the opposite full scale (-180 mV against +109 needed) in 15.4 us at
tt_1v20_27, 16.8 us at ss_1v08_m40 and 13.8 us at ff_1v32_85 (``signoff sim``, same way).

An offset beyond the +-15 uA range is cancelled only as far as the loop reaches. The gm pair saturates while the
integrator keeps driving C_H, so the held correction winds up to the end of its travel. When the next offset has the
same sign and lies inside the range, the gm pair stays saturated while the held voltage travels back, so the output
error, and with it the integrator's drive, stays at what the saturated current leaves over the new offset. The held
voltage then moves slowly over its long travel, and the cancellation can outlast the 48 us loop (it failed at
ff_1v32_85 in one run of the whole channel with the sequencer, outside the project's testbenches, whose netlist and
commit were not recorded). A second start completes it. An offset of the opposite sign drives the integrator hard
from the start and recovers within the loop. No requirement is missed, because power-up leaves the held nodes near
their equilibrium and every offset within the range cancels. No testbench starts from a correction beyond the range.

Verilog-A model
---------------

The model has the TIA op-amp as a gain a0 with a step at the class-AB shift's corner (f_z to f_q), two poles and a
tanh on its differential output inside Rf and Cf,
the integrator with tau_int, the sample switch as a tanh conductance onto C_H, and Gm with a soft range limit.
Its parameters come from the leaf cells and the kit's units at the testbench's own corner, never from keihold_core,
so a wiring slip in the core shows as disagreement. ``signoff sim`` of the model testbench at commit 3d7ed77 (the
model against the transistor core with the extracted TIA op-amp) gave zt_error_db of 0.0004, 0.001 and 0.0003 dB at tt_1v20_27, ss_1v08_m40 and ff_1v32_85. The planted fault that shorts
one Rf unit gave 1.32 dB at tt_1v20_27 on a patched copy. The iip3 testbench on the model gave 19.66, 11.95 and
18.24 dBm, with IM3 slopes of 3.01 to 3.07.

The op-amp's input pair is a tanh of the input voltage, with its linear range v_lin fitted from the leaf cell's pair
current with the first stage pinned, and a right-half-plane zero carries the op-amp's phase up to the out-of-band
tones. The output keeps its own tanh for the swing. With both, iip3_tran prints the transistor and the model IIP3
from one run: -3.75 and -4.36 dBm at tt_1v20_27, -3.16 and -3.87 dBm at ss_1v08_m40, -4.38 and -4.96 dBm at
ff_1v32_85, differences of 0.61, 0.71 and 0.57 dB, slopes 2.93 to 3.01 (``signoff sim`` of iip3_tran at commit
90be13a). The iip3 testbench on the model read -4.60, -4.37 and -5.24 dBm with slopes 3.08 to 3.17 (same commit),
so the specification's model IIP3 row now reads what the transistors give, where it read 12 to 20 dBm.

The integrator integrates on C_H like the circuit, with int_en and int_rst as ports. Off or preset, its output is
at vcm and the summing nodes are tied to vcm through about 300 Ohm, so the preset leaves the correction alone.
tau_int is fitted on the whole R_int and C_H of the kit's units. The model testbench runs one cancellation of the
10 mV source on the transistor core and on the model, with the sequencer's timing from piecewise-linear sources, and
compares the held correction and the loop's time constant, read from three equally spaced points of the decay.
``signoff sim`` of the model testbench (at commit 513e784 for tt_1v20_27, the same code before a rebase for the
other two) gave 108.67 against 108.95 mV and 3.736 against 3.710 us at tt_1v20_27, with errors of 0.10 and 0.17%
at ss_1v08_m40 and 0.33 and 2.09% at ff_1v32_85. The model's held testbenches hold with the integrator off and no
source offset, because a DC operating point cannot keep charge on C_H. a_int and the switch's g_on, g_off and
v_slope are set, not fitted, and the model has no gate leakage or supply current.

Sequencer testbench
-------------------

The seq testbench runs the sequencer through d_cosim around the Verilog-A model, fitted at the same corner in the
testbench's own folder. One transient of 773 us holds four test-mode runs with forced offsets of +5, -5, +25 and
-25 mV, a run without tm, a start while busy in LOOP and in the last cycle of RELEASE, and rst_n asserted once in
each of the seven states. The checker reads every output 150 ns after each rising clock edge, decodes the state
from the outputs and compares each run with the state table. It also times int_rst, loop and int_en from their own
edges. It makes 208 checks, and any other count is a failure. hi and lo come from a behavioural window at +-15 mV in
the testbench, because the flag testbench judges the transistor comparator. Reset edges sit 300 ns after a clock
edge, so that d_cosim never sees a reset release and a clock edge at once. d_cosim has no gate delays, so the
testbench cannot show a decode glitch; the flow's netlist is checked for flops at the outputs instead.

Sequencer reset test and flow
-----------------------------

The reset testbench synthesises the sequencer itself, with Yosys and the kit's typical cells, and simulates the RTL
and that netlist in Icarus. The inputs are unknown while rst_n is low and are made known before the release,
because a gate netlist whose data inputs are X at the release can stay X. On a throw-away copy whose flag had no
reset, made while the testbench was written, it counted 24 unknowns in each netlist (Icarus, RTL and gates).

The flow runs the kit's stock ORFS at the slow and fast corners with a 5% derate. Timing is repaired after the clock
tree, in POST_CTS_TCL. With 0.2 ns of hold uncertainty the repair inserted 31 hold buffers. We keep 0.2 ns for setup
and 0.05 ns for hold, since a hold check compares one clock edge with itself. The repair then inserted five buffers,
on the inputs and one inner net, and the worst hold slack after routing is 0.064 ns (``signoff sim`` of the flow
testbench at commit 6629c24, 61 s on two cores). The slack is ORFS's worst over both corners; no separate slack of
each corner and no gate-level timing simulation were run.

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
   In ``signoff sim`` runs on the schematic before commit d1232e9, every testbench at ss_1v08_m40 needed ngspice's transient fallback for its operating point, and the stability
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
   at tt_1v20_27, ss_1v08_m40 and ff_1v32_85 (the ``signoff run`` at commit 8665b60, schematic).

Held gm gates moved at ff_1v32_85
   The AC and noise testbenches at ff_1v32_85 refused their figures, because the held gates moved 1.04 mV from the
   loop point against their 1 mV check. Gate tunnelling of the 30/1 um input pair at 85 C was the largest leak on
   C_H. A 24/0.3 um pair has a quarter of the gate area, and the degeneration resistor went from 10 to 18.4 um to
   keep Gm near 100 uS. The held gates then moved 0.38 mV, and the hold drift at ff_1v32_85 fell from 0.90 mV to
   0.27 mV (the ``signoff run`` at commit 8665b60, schematic). The smaller pair has more flicker noise. A 12/0.5 um pair, tried first in a ``signoff sim`` of the noise testbench (schematic), met the leakage budget
   but raised the input noise at ff_1v32_85 to 3.2 pA/rtHz. The held pair is unbalanced, so noise common to both
   tails also reaches the output. With the 24/0.3 um pair, 2 um tail mirrors and a 200 kOhm and 10 pF filter on
   the tail bias, the input noise at ff_1v32_85 is 2.86 pA/rtHz (the ``signoff run`` at commit 8665b60, schematic), where the first cell gave
   2.95 pA/rtHz.

Transconductor noise above its budget
   At ff_1v32_85 the noise testbench gave the gm 2.14 pA/rtHz of the 2.86 pA/rtHz input noise (the contributions
   of its devices summed by ``benches/measure.py noise``, schematic, before this change). Two causes added up. With
   the degeneration between split tails, nearly all of each tail's noise reached the outputs differentially, and
   the 24/0.3 um pair had a large flicker share. The gm now has one 35 uA tail shared by both legs, with the
   degeneration split into two legs to it, so the tail noise is common mode. The pair is 64/0.3 um for less
   flicker, and C_H is 20 pF per side for its larger gate leakage. A 96/0.3 um pair, tried first, moved the held
   gates 0.91 mV at ff_1v32_85 against the 1 mV check. ``signoff sim`` of the noise testbench (schematic, before the
   TIA op-amp was drawn) then gave the gm 1.75, 1.60 and 1.86 pA/rtHz at tt_1v20_27, ss_1v08_m40 and ff_1v32_85.

Transconductor CMFB tails in triode at ff_1v32_85
   With the sense pair's bulk at vdd and VCM at 0.69 V, body effect left the 5 uA CMFB tails 11 to 26 mV in
   triode. The sense and reference devices now sit in wells at their sources, and the tails are 8/2 um. The output
   sinks went from 4/4 to 7/4 um, because at ss, 1.08 V and 85 C VCM is only 0.33 V. Operating points of the
   headroom testbench's states in scratch decks at the nine corners (schematic, before commit aea3676) gave every gm device at least
   54 mV.

Integrator loads in triode and its leakage into VCM
   At ff_1v32_85 the integrator's first-stage loads had Vds 0.211 V against Vdsat 0.242 V. They are now 16/4 um,
   and the output devices 16.8/0.35 um, whose higher threshold lifts x1p. In hold the off output NMOS leaked 336 nA
   each into vcm through the tie switches, so vcm stepped about 18 mV at every wake and hold entry (the channel
   testbench at ff_1v32_85 printed vcm_wake_step_mv = 18.3 and vcm_hold_step_mv = -17.2, schematic, ``signoff sim`` before commit aea3676). An enable
   footer under each output NMOS cuts that to about 1 nA. The CMFB error pair sits in its own well so that its
   tail keeps 50 mV at ff, and its reference device is 5% wider to centre the output common mode.

VCM dipped at every hold entry
   With the DC step gone, the channel testbench still showed vcm falling by 190 mV at tt_1v20_27 and 230 mV at
   ss_1v08_m40 (to 0.07 V) within 20 ns of int_en falling, and recovering in about 0.5 us (``signoff run`` at commit
   aea3676, the channel.dat of each corner). Powering down pulled the integrator's first-stage outputs low, which
   kicked both op-amp outputs about 0.37 V down through the Miller capacitors, and the ties then pulled vcm after
   them. The footers already turn the output devices off, so those pull-downs were removed. A scratch transient of
   the core at ss_1v08_m40 then gave a dip of 1.2 mV, and the channel testbench prints the largest excursion in the
   8.5 us after the edge as vcm_hold_glitch_mv: a rise of 17, 23 and 10 mV lasting under 0.2 us at tt_1v20_27,
   ss_1v08_m40 and ff_1v32_85 (``signoff sim`` of the channel testbench, extracted TIA op-amp).

Integrator gain boost not taken
   Once its loads left triode the integrator gave about 55 dB (stability testbench, a_int_dc_db, at tt_1v20_27 and
   ff_1v32_85, schematic integrator, ``signoff sim`` before commit e3fd40f). A cross-coupled NMOS pair built from ten 1/0.35 um devices in series per side
   raised it above 60 dB in a trial, but the lower devices of each stack run in triode by design and the pair sits
   close to latching. At 55 dB the integrator's finite gain leaves about 0.2 mV of residual with the 10 mV source and
   0.4 mV at the full range, against a 5 mV limit, so we kept the simpler cell.

Layout rules met on the first drawing
   Three kit rules shaped the script. The latch-up rule LU.a wants every p+ active within 20 um of a well tie,
   and the tie is a strip under each row, so the input pair's fingers must stay under about 15 um. A diode-connected
   device's drain and gate land on the same track, and with the gate contact 0.62 um beyond the last gate the two
   via pads left a 0.14 um Metal1 notch, so the contact now sits 0.8 um out. Series rppd bars of a third of 113 um
   were off the 5 nm grid, so bar lengths are rounded to 10 nm, which LVS's 1% tolerance absorbs.

TIA common-mode loop with every CMFB path broken
   With both the load mirror (ncm) and the injection tail (sb) held, the first TIA op-amp had 41.5 deg of common-mode
   margin on the schematic and 22 deg extracted at tt_1v20_27 (stability testbench, ``signoff run`` at commit
   aea3676). Its open CM loop ran through two stages, and the tail's output conductance added a right-half-plane pole
   through Cf and the input common mode. The first stage now sets its own common mode, with its load gates at the
   average of x1p and x1n through 1.6 MOhm, bypassed by MIM plates because the sense corner otherwise peaked the
   loop near 2.5 MHz. The output CMFB acts only on the PMOS loads through pcm, fed by replicas of the output device,
   so its currents track the output stage. The margin is 56 to 63 deg at the three corners on the extracted op-amp
   (``signoff run`` at commit ed77238).

TIA op-amp gain short of its budget
   The kit's NMOS loads reach gm/gds of only 25 to 45 at any length from 2 to 8 um, and cascoded loads do not fit
   under the NMOS output stage at ff_1v32_85, where x1 sits at 0.30 V. Loads of 3 um, a cross-coupled pair that
   cancels about 40% of the first stage's output conductance, and a longer pair gave 51.1 to 53.4 dB at DC and
   29.1 to 32.5 dB of loop gain at 100 kHz (the ``signoff run`` at commit ed77238, extracted op-amp). Both rows stay open.

Extracted op-amp slowed every transient tenfold
   With the TIA op-amp's Magic extraction in place of its schematic, one channel run at tt_1v20_27 took 211 s
   against 18 s (``signoff sim`` of the channel testbench at commit dacd39e, extracted op-amp and ``--schematic``),
   and the whole ``signoff run`` 65 minutes on 8 cores. The 1,728 extracted capacitors, 1,369 of them between nets,
   are the cause. The channel run's own deck, shortened to 20 us and run by hand in ngspice, took 55 s under SPARSE
   1.3 with them, 10 s without them, 54 s with the 174 rppd bars made ideal resistors, and 14 s under KLU with every
   capacitor kept. The configuration's simulator options now select KLU. The channel, flag and startup figures at
   tt_1v20_27 agree with SPARSE's to five digits (``signoff sim`` of each, at commit a95e85b). The noise testbench
   selects SPARSE again, because KLU breaks ``.noise``. The stability testbench at ss_1v08_85, which had hung with
   the extracted op-amp, finishes in 64 s.

Unchanged restart stepped the output as the loop closed
   After the change above, a second start with the offset unchanged (the channel testbench with a second start at
   70 us, in a scratch copy at commit 2115fb2, tt_1v20_27) kept the output within 0.4 mV through WAKE, but moved it
   by 13 mV for about 0.2 us as LOOP began. The integrator op-amp's output sits at vcm through the preset, and when
   the switch closes its low output resistance pulls hp most of the way towards it within a few ns, before the op-amp
   answers through C_H (v(hp, hn) fell from 108.7 to 38.5 mV and recovered within 60 ns). The charge on the summing
   node is kept, so the held correction returns exactly, but the gm passes the dip to the output. A larger
   capacitance on hp does not help, because the switch's resistance with it is a pole inside the integrator's loop,
   which must stay far above its 8 MHz crossover. The candidates are to leave the op-amp's output stage off and its
   output untied through WAKE with the switch closed, so that the output node charges to hp while the summing plates
   are still tied (about 2% of v(hp, hn) shared), or to isolate the gm gates for the first cycle of LOOP. Neither
   was built yet, and the restart excursion row stands in ``signoff/pending`` with its figure. The first of them,
   tried at no commit with the switch closed through WAKE and the output stage off, read 87 mV for an unchanged
   restart at tt_1v20_27 (129 mV at +-15 uA), so the untied output did not stay at hp, and it was not kept.

Mismatch sweep on the final circuit
   ``make mismatch`` at commit 82b079e (extracted class-AB TIA op-amp, 64 samples at tt_1v20_27 and 32 at ss_1v08_m40
   and ff_1v32_85, 66.9 min on 8 cores) met every residual and flag decision; the table is in the mismatch sweep
   document. No sample showed the TIA op-amp's cross-coupled first-stage pair latching: every residual lies within
   2.08 mV (sigma 0.65 to 0.71 mV, worst -2.07 mV at ss_1v08_m40) and every forced offset gave its flag. On the
   earlier class-A op-amp (commit a3cbd89) the worst was +3.0 mV, from samples 3 and 11 at all three corners, whose
   likely source, the integrator's own input offset that the loop cannot cancel, was not confirmed by a run of the
   integrator alone.

Attempt records given as words
   The first ``out_of_reach`` lists of the two TIA gain rows held sentences. The ``signoff run`` of ``.ci/run`` at
   commit 6203c43 reported each as an error ("there is no file"), since the key names files. Each attempt now has its
   own record under ``doc/attempts``, and ``signoff run --only spec`` reports both rows as recorded out of reach.

Unit integrator fit railed
   The first fit deck closed the unit integrator's DC loop with inductors alone. The inputs then followed the output
   common mode and both outputs sat at 1.18 V, so the AC gain read -83 dB. A 10 MOhm resistor in series with each
   inductor keeps the inputs at vcm, and the fitted tau then varies by less than 0.1% from 5 to 50 kHz. These
   figures come from hand runs of the fit's deck at tt_1v20_27 (schematic int_opamp and kit units) while the fit
   was written, before its first commit.

Time step made a false IM3
   At a 0.25 ns step the iip3 deck read 33 uV at 100 kHz, and a linear copy of the model read the same, with odd
   harmonics of 100 kHz. At 0.05 ns with trap the linear model reads 1.5 nV, and the IM3 slope is 3.0. Both are
   hand runs of the iip3 deck on the model at tt_1v20_27, before the testbench's first commit.

One pole and a tanh did not fit the cells
   One pole left a 10% error in the TIA op-amp gain at 2 MHz, and two poles leave under 0.3% below 2 MHz. A tanh put
   the gm current 9% high at 50 mV, and the soft limit with a fitted sharpness leaves 0.74%. The errors are the
   fit's residuals against the tia_opamp (extracted) and gm (schematic) runs of the fit at tt_1v20_27, before
   the model's first commit.

A first-synchroniser slip cannot be the planted logic fault
   Acting on start from the first synchroniser flop leaves the second flop unused. Verilator's lint in ``make rtl``
   stops on it, so the build fails and the row is never judged. The planted fault drops the restart branch instead,
   and the seq testbench fails 21 checks on it (``signoff sim`` at tt_1v20_27 on a patched copy).

Clock edges in the seq waveforms read a few ns late
   The transient stepped 5 ns across the clock's 1 ns ramps, so some crossings taken from the waveforms came out
   2 ns late, in the seq testbench's runs at tt_1v20_27 on the model while the checker was written. The checker
   allows 20 ns on every edge, far below the 500 ns of a cycle.

Logic testbenches refused for an unread netlist
   signoff refused the first reset figures, because the command never read $SIGNOFF_NETLIST. The logic testbenches
   name the window comparator and check that its strobe, hi and lo pins are still in that netlist.

Sequencer outputs decoded from the state
   The sequencer's outputs were decoded from the binary state, which can glitch through LOOP between RELEASE and
   TEST or DONE. Each output is now a flop loaded with the decode of the next state, and the ``channel``
   testbench at tt_1v20_27 still closes the loop for 48 us with a residual of 0.21 mV (``signoff sim`` at commit
   5ffd341, extracted TIA op-amp).

Noise curve read from the wrong plot
   The noise testbench's second .noise, a sweep from 10 kHz to 100 MHz for the datasheet's curve, failed with "no
   such vector" at tt_1v20_27 (``signoff sim`` of the noise testbench, extracted TIA op-amp, on the change
   that became commit fa3fca8), because ngspice leaves the integrated-noise plot current after the sweep. The deck selects the
   previous plot, the spectrum, before writing the curve. Its 1 MHz point equals in_pa, 2.29 pA/rtHz.

Model testbench kept its own copy of the ac deck
   The model testbench first carried its own copy of the ac testbench's source, load and two-step held state for
   the transistor side. It now completes benches/ac.sp itself with the corner's header and netlist, so the model
   is judged against the very figure of the transimpedance row. The ac testbench prints the complex Zt at 100 kHz
   for the model's phase check. ``signoff sim`` of the model testbench at tt_1v20_27 gave the same 0.0004 dB, and
   1.32 dB on a copy with the shorted Rf unit.

Class-AB output with the CMFB only through the level shift
   The first class-AB cut kept the earlier CMFB, which acted on pcm, so it reached the shifted PMOS only through
   1.6 MOhm and 4.8 pF. In a testbench of the op-amp alone with the channel's Rf and loads (ngspice by hand,
   schematic, at no commit) the common-mode loop had -79 to -109 degrees at 0.3 MHz: the shift's 20 kHz corner sat
   inside the loop. Half of each first-stage load and half of each output PMOS now take their gates from the CMFB
   without the shift.

Every first-stage load on the CMFB oscillated, then latched
   With all of each first-stage load driven from na, the same testbench's supply ramp ended in a rail-to-rail
   common-mode oscillation at every corner. The loads' 2.6 pF of gate on na, a diode at 11 uA, made a pole near
   12 MHz under a crossover at the first stage's own gain-bandwidth. Dividing the sensed common mode by four
   steadied it but left a stable state with the outputs high and the input pair cut off, because the error pair no
   longer turned the loads fully off and the 4 uA injectors could not lift x1. Half of each load is now
   self-biased, which keeps x1 low-impedance in common mode and turns the loads off when the pair is cut off.

Output common mode followed the supply ripple
   The psrr testbench at tt_1v20_27 gave +4.4 dB of output common-mode ripple (``signoff sim`` on the schematic
   op-amp, at no commit). vcm itself follows the supply at about 0 dB, and the shifted PMOS half adds its own ripple
   in phase, -5 dB with vcm held ideal. Half of the PMOS on pcm, half of the loads on the CMFB and the reference's
   46 kHz low-pass brought it to -4.5 to -6.3 dB at the three corners (``signoff run --only spec`` at commit
   f3fce78, extracted). The low-pass first had 5 pF and 1 MOhm, and the power-up settling then took 22.3 us at
   ss_1v08_m40 against 20 (``signoff sim`` of the startup testbench, schematic, at no commit). With 3.5 us of time
   constant and the error pair's tail cut from 22 to 20 uA, which halved the settled common-mode offset to under
   4 mV, it takes 11.6 to 17.9 us.

Operating point lost under KLU
   With the class-AB op-amp, the held swing testbench, the stability testbench at ss_1v08_m40 and the headroom
   testbench failed their operating point under KLU, with singular matrices reported at the integrator's and the
   sample switch's internal nodes. The same swing deck converged under SPARSE 1.3, and under KLU with a relative
   pivot threshold of 0.1, which the configuration's options now set. The held testbenches (swing, psrr and
   iip3_tran) also shunt every node with 1 TOhm, which the swing testbench needed at ss_1v08_m40 with the earlier
   op-amp.

Narrowest mode had 21 to 27 degrees
   With 2.4 pF and 1.5 kOhm of Miller compensation the op-amp gave 26, 21 and 27 degrees with 42 pF of Cf and the
   2 pF source alone at tt_1v20_27, ss_1v08_m40 and ff_1v32_85 (the op-amp testbench by hand, schematic, at no
   commit). 4.6 pF with about 1 kOhm, whose zero takes the output pole, gives 51.5 to 57.2 degrees extracted. It
   cost about 2 dB of loop gain at 100 kHz, 0.3 MHz of the default mode's edge at ss_1v08_m40 and 6 dB of the
   transistor IIP3.

Supply rejection with mismatch
   The psrr testbench's mismatch row gave 38.5 and 38.7 dB in 2 of 24 samples at ss_1v08_m40 against 40 dB
   (``signoff run --only spec`` at commit f3fce78), both at 100 kHz. The shift's corner did not set it (its
   resistor doubled and halved gave 36.9 and 37.1 dB against 37.0 on eight schematic samples), nor did the
   uncancelled offset (36.6 dB with a held cancellation). A 1% step in the width of one side's device, device by
   device, with mismatch off (``signoff sim`` of the psrr testbench on the schematic at ss_1v08_m40, deck edited,
   at no commit) found two paths:

   - The shifted PMOS half takes the whole ripple as gate drive, so the CMFB moves x1 by 0.29 V per volt of ripple
     at 100 kHz to balance it in the output NMOS. The loads' gates, x1cm and na, moved 0.26 V/V with it, and a 1%
     step in the self-biased or the CMFB load gave 40.5 and 41.1 dB.
   - The gm cell's CMFB held the TIA inputs to the unfiltered vcm while the TIA outputs followed the filtered
     reference, so the ripple drove a common-mode current through Rf that the gm sinks carried. A 1% step in one
     sink gave 46.1 dB.

   Fixes: 5 pF from x1cm to a replica of its level holds the loads' gates still above about 40 kHz, and the gm cell's
   reference now passes the same low-pass as the TIA's. x1cm and na then move 0.11 and 0.09 V/V, and the same steps
   give 48.6, 50.1 and 56.4 dB; eight samples on the schematic gave 45.2 dB at worst. A first try with 10 pF from
   x1cm to vss left the power-up unsettled after 30 us at ss_1v08_m40, because x1cm then starts from 0 V through 0.8
   MOhm. The replica, 4 uA into a diode at the loads' density, rises with the supply; at 1.05 um wide it lay 16 to 18
   mV above x1cm, and at 1.2 um it lies within 4 mV at the three corners. With both reference filters at 500 kOhm the
   power-up took 19.3 us at ss_1v08_m40 against 20, so both are now 350 kOhm and 7 pF (65 kHz). With them and 5 pF on
   x1cm the power-up takes 12.4 us there, and the output common mode ripples at -6.5 dB (all ``signoff sim`` on the
   schematic, at no commit). Making the pcm diode a current source above 40 kHz, so the CMFB would balance the ripple
   through the PMOS, gave 45 dB on one sample, but the stability testbench then read 21 deg of common-mode margin at
   ss_1v08_m40 (schematic), and the trial was dropped. The extracted figures are in the design review, entry D34,
   D42.

Power-up settling past 20 us at tt and ff
   With the sense node held to the replica, the spec run at tt_1v20_27 and ff_1v32_85 gave 22.1 and 20.9 us of
   power-up settling against 20 (``signoff run --only spec`` at no commit, extracted op-amp, before commit
   5229fc1). The output common mode overshot vcm by 25 and 50 mV near 10 us and fell back with a 5 us time
   constant. The shifted PMOS gates take their level from pcm through the shift's resistor, 1.6 MOhm into 4.8 pF,
   about 8 us, so for the first microseconds the shifted half pulled the outputs up, the CMFB lifted x1 against
   it, and x1cm charged up with x1 and let go only through its own 4 us. A smaller hold capacitor alone gave 19.3
   us at ff_1v32_85, and the replica's level corrected to within 4 mV changed nothing (schematic, at no commit).
   The shift's resistor is now 0.8 MOhm, a corner near 40 kHz, and the power-up takes 15.7, 12.0 and 12.4 us at
   tt_1v20_27, ss_1v08_m40 and ff_1v32_85 (``signoff sim`` of the startup testbench at commit 5229fc1,
   extracted). The loop gain at 100 kHz stays 32.4 dB or more.

Stability testbench lost its operating point at tt_1v20_27
   In the same spec run the stability testbench at tt_1v20_27 printed 0 deg for the TIA, integrator and
   offset-cancellation loops and for the widest mode. Gmin and source stepping had failed, with singular matrices
   named at the narrow modes' Miller section (zcn) among others, and ngspice's transient fallback left the broken
   core 25 mV and the inductor-closed core 0.77 V from the joined one, so the testbench's own checks voided those
   margins. 1 TOhm on every node, as the held testbenches already have, let each operating point converge by
   gmin stepping at every corner; the margins at tt_1v20_27 then read 91.5, 90.0 and 88.8 deg (``signoff sim`` at
   commit 5229fc1, extracted).

Model fit refused the class-AB op-amp
   With the class-AB op-amp the model, seq and iip3 testbenches stopped in the fit: two poles left a 17.8% error in
   the op-amp's gain from 1 kHz to 2 MHz (``signoff run --only spec`` at commit f3fce78), because the level shift
   raises the gain above its 20 kHz corner. The model now carries a step in gain between two fitted corners, f_z
   and f_q, before its two poles. The model testbench then agreed with the transistors within 0.0008 dB (the CI run
   at commit f16090d). A test with a known step covers the fit.

Held two-tone run started from the wrong correction
   The iip3_tran testbench at ff_1v32_85 stopped because the held gates moved 33.6 mV during the tones (the CI run
   at commit e42dfd0, extracted op-amp). Its held operating point had failed, and ngspice's transient fallback
   began at 77 mV of held correction instead of the 111 mV of the initial condition. 1 TOhm on every node of the
   held deck, as in the swing testbench, let the operating point converge with the initial condition kept, and the
   run gave -6.6 dBm (``signoff sim`` of iip3_tran at ff_1v32_85, then the CI run at commit f16090d). The psrr
   testbench, which had selected SPARSE for the same held state, now takes the same shunts.

Swing read against the current that flowed
   The first swing testbench took the gain against the input current that actually flowed. Once the output clips,
   the inputs leave virtual ground and that current flattens too, so 1 dB of compression came only deep in
   clipping, with a fundamental of 0.78 V against 0.69 V of peak at ss_1v08_m40 (``signoff sim`` of the swing
   testbench, at no commit). The gain is now taken against the source's short-circuit current, and the same run
   gave 0.68 V on the earlier op-amp.

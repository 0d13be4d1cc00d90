Design review of the keihold plan
=================================

We keep here the faults that reviews found in the plan before design, and what covers each in this project. D1 to
D10 come from the first review (the design review of the plan, its table of faults). D11 and D12 come from a second
reading of the plan and the specification. D13 to D22 come from the review of the first channel, and D23 to D27
from the review of the revised plan. D30 onwards come from the review of the whole built channel. Severity is the
reviewers'. "Pending" means the covering test is listed in
``signoff/pending`` and not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - D1
     - high
     - The first cancellation time was the last time the output left the 5 mV band, so the tone made it read about
       100 us, and a decay with no crossing left a stale value.
     - ``cancel_time`` in ``benches/measure.py`` takes the last crossing of +5 mV or -5 mV between the switch closing
       and opening, and returns nothing when there is no crossing or the output is outside the band at the opening.
       The channel figure is then 1000 us. The tone starts 10 us after the opening, after the residual and current
       windows.
     - ``cancellation_time`` row. Tests with known decays of both signs, a late excursion and both no-crossing cases
       in ``tests/test_measure.py``.
   * - D2
     - high
     - An operating point leaves the gm gates floating in the held state, so the ac and noise decks analysed a
       starved or fully steered gm.
     - hp and hn are ports of ``keihold_core``. The ac and noise decks solve the loop-closed point, tie hp and hn to
       it through 10 MOhm, solve again, print V(hp, hn) and the gm tail current, and fail when the two points
       differ by more than 1 mV.
     - ``transimpedance`` and ``input_noise`` rows, with the decks' own 1 mV check.
   * - D3
     - high
     - A fixed window threshold let a forced 25 mV pass at the fast corner, where Zt is 9.1 kOhm.
     - The ladder resistors are the 1.25 kOhm rppd unit of Rf, fed by 12 uA mirrored from the bench current, so the
       window is 15 mV times Zt/10 kOhm. The forced offset is OFFSET/10 kOhm of differential input current. The
       flag deck prints the output step and the comparator input at each strobe.
     - The four ``test_flag`` rows, 8 samples at 3 corners.
   * - D4
     - medium
     - flag and busy changed on the same clock edge, so a tester could read the earlier run's flag.
     - A DONE cycle follows STROBE in ``rtl/keihold_seq.sv``, so busy falls one cycle after flag settles.
     - The flag deck reads flag 50 ns before busy falls. The sequencer's self-checking testbench is pending.
   * - D5
     - medium
     - A start shorter than a clock period could be lost, and a start while busy was ignored.
     - start must be high for two clock periods. A start while busy restarts the run from WAKE.
     - The flag deck uses the shortest legal start in all four runs. The sequencer testbench (start during LOOP and
       RELEASE) is pending.
   * - D6
     - high
     - At ss_1v08_m40 a common-tail gm pair and an NMOS integrator output left no common window for the held
       voltage.
     - We use split gm tails with the degeneration between the sources and an integrator output stage that swings
       to about 0.15 V, with no level shift. The reasoning is in the design notes.
     - ``residual_offset`` at ss_1v08_m40 (8 samples).
   * - D7
     - high
     - The noise budget left out the gm's NMOS output sinks.
     - The gm sinks carry 20 uA each, the least that keeps the 15 uA range with margin, and are 4/4 um devices.
     - ``input_noise`` at ff_1v32_85.
   * - D8
     - medium
     - With the first loop time constant, a residual close to 5 mV took 50 us to enter the band.
     - R_int is 350 kOhm and C_int 10 pF, so tau_int is 3.5 us.
     - ``cancellation_time`` at ss_1v08_m40.
   * - D9
     - medium
     - Unshared flag runs at 3 corners and 8 samples would take 20 to 40 minutes.
     - The four flag cases run in one transient, so the four flag rows share 24 runs. Planted faults aim at
       ``cancellation_time``, which has no samples.
     - One flag run at ss_1v08_m40 and one whole sign-off run are timed in the README.
   * - D10
     - high
     - Switch leakage of a few nA at ff_1v32_85 moved the held voltage by tens of mV in 200 us.
     - In hold the powered-down integrator ties its outputs to vcm, so both switch terminals sit near vcm and both
       devices of each switch are far below threshold. The gm input devices sit in their own wells at a low
       |Vgs|. C_H is 10 pF per side.
     - ``hold_drift`` at 85 C at every corner.
   * - D11
     - high
     - The residual was a signed mean against an upper limit, so a sample that ends at -9 mV would pass. The drift
       figure had the same gap, and the inverting TIA makes leakage move the output negative.
     - ``residual_mv`` is the magnitude of the mean in each run, and ``drift_mv`` the largest magnitude of change
       over the 200 us. The signed values are printed beside them as diagnostics. The model's ``zt_error_db`` will
       be a magnitude too.
     - Tests of a negative residual and a negative drift in ``tests/test_measure.py``. The model testbench is
       pending.
   * - D12
     - medium
     - tm was sampled when the synchronised start was acted on, one edge after a shortest legal tm pulse had
       ended, so the run skipped the test and a tester could read an old flag.
     - tm passes through the same two flops as start and is read from the same stage. flag is cleared when a run
       begins. The port table asks for tm to be stable from the rise of start until busy rises.
     - The flag deck raises and lowers tm with a shortest legal start in each of its four runs, and its
       measurement fails a run that ends without a strobe.
   * - D13
     - high
     - The start-up figures measured settling to the trace's own later value, so a latched circuit (outputs at vdd)
       or a starved one (outputs near 0.1 V) passed, and the integrator wake was taken while int_rst was still high.
     - ``startup`` in ``benches/measure.py`` prints 1000 us when the settled output common mode is more than 10 mV
       from v(vcm), or when the integrator's outputs, after int_rst falls, end more than 10 mV from v(vcm) in common
       mode or 5 mV apart. The wake counts from int_rst falling, which the testbench now releases 4 us after int_en
       rises, as the sequencer's WAKE state does.
     - ``startup_power`` and ``startup_int_wake`` rows. Tests with a latched, a starved and an offset trace of both
       signs, an unbalanced integrator and a release after settling in ``tests/test_measure.py``.
   * - D19
     - low
     - The stability testbench kept a written-out copy of ``keihold_core`` that had to follow every change of it.
     - ``keihold_core`` brings the TIA op-amp outputs (tiap, tian) and the integrator op-amp outputs (iop, ion) out
       on pins beside the networks' nets. ``keihold`` and the held-state testbenches join them, and the stability
       testbench breaks its differential loops there. No copy of the core is left in ``benches/``.
     - ``benches/stability.sp`` instantiates ``keihold_core`` itself. Its check that the broken and joined cores share
       one operating point stays.
   * - D20
     - medium
     - ``make tester`` refused a negative OFFSET, shared one deck folder between runs (a 5 mV run printed a 25 mV
       result with exit 0), ignored a failed simulation and ran OFFSET=1 without a word.
     - The Makefile passes ``--offset=$(OFFSET)``. Every call of ``scripts/keihold_sim.py`` makes its own folder under
       ``build/runs/`` and runs ``signoff sim`` with ``--out`` there. A non-zero exit or a missing waveform fails
       the call, and an offset beyond 100 mV is refused with the reason.
     - ``tests/test_keihold_sim.py``: offsets of both signs, refused offsets, distinct folders, a failed and an
       empty simulation. Two ``make tester`` runs at once (-5 mV and +25 mV) at tt_1v20_27 each printed their own
       case.
   * - D21
     - medium
     - The sequencer decoded its outputs from the binary state. RELEASE (011) to TEST (100) or DONE (110) can pass
       through LOOP (010), and a glitch on loop closes the sample switch as the integrator powers down. A d_cosim
       run, which has no gate delays, cannot show it.
     - Every output of ``rtl/keihold_seq.sv`` is a flop loaded with the decode of the next state, so it changes on
       the clock edge with the state and at the same time as before.
     - ``outputs_from_flops`` row of the project: ``benches/flow.py`` counts the outputs of the flow's routed
       netlist that are not driven by a flop, directly or through the one buffer that the flow puts on each port.
       The ``seq`` testbench (``logic_bench``) checks that the registered outputs keep every state's length.
   * - D22
     - low
     - Tried as a new user would, the README gave no pin order, VCM, correction range, window or meaning of OFFSET,
       and its run length of 59.5 us did not match its own parts (58 us).
     - ``make datasheet`` writes ``doc/datasheet.md`` from the last whole sign-off run: the pin order and an
       instance, VCM at the three corners from the ac testbench, the correction range, that the channel is
       inverting, the ibias and logic levels, the window and OFFSET, the conditions of each row, and what is not
       built. The run lengths are measured by the ``seq`` testbench from the start edge to busy falling (run_us,
       run_tm_us), and the README quotes them with their parts, the 1.5 us of synchronisation included.
     - The datasheet, generated by ``make datasheet`` in the clean clone of the final CI run, and its generator,
       with tests of its readers in ``tests/test_datasheet.py``.
   * - D14, D25
     - medium, high
     - VCM runs from 0.30 V to 0.69 V over the corners, and devices ran in triode at corners: the integrator's
       first-stage loads and the gm CMFB tails at ff_1v32_85, the gm sinks at ss, 1.08 V and 85 C. With bcs rppd at
       ss, 1.08 V and -40 C every PMOS tail loses about 36 mV more.
     - The integrator's loads are 16/4 um and its output devices 16.8/0.35 um, and its CMFB pair sits in its own
       well. The gm CMFB sense devices sit in wells at their sources, its tails are 8/2 um and its sinks 7/4 um. The
       ``headroom`` testbench enumerates every MOS of the core from the netlist that is simulated, the extracted TIA
       op-amp included, and prints the smallest Vds - Vdsat (PSP's vds and vdss) over the loop-running and held
       points at 10 uA, +15 uA and -15 uA of correction. Enable, reset and logic devices are exempt by name, and a
       device carrying under 0.1 uA is off in that state.
     - ``headroom`` row of the project (at least 50 mV) at the three corners, and ``make corners`` at the six
       crossing corners. Tests of the enumeration, both orders of the worst, a triode device, an off device and
       missing or garbled output in ``tests/test_headroom.py``.
   * - D16
     - low
     - In hold the clamped integrator outputs leaked 336 nA each at ff_1v32_85 into vcm through the tie switches,
       so vcm stepped 18 to 20 mV at every hold entry and wake.
     - The leak was the off output NMOS. An enable footer under each one cuts it to about 1 nA. The pull-downs on
       the integrator's first stage, which kicked its outputs and so vcm by 190 mV for 0.5 us at each hold entry,
       are gone. The channel testbench prints vcm_wake_step_mv and vcm_hold_step_mv, the lasting change of vcm
       across each edge of int_en, and vcm_hold_glitch_mv, its largest excursion after the hold entry.
     - The channel testbench's printed figures at every corner. Tests with known steps and excursions of both signs
       in ``tests/test_measure.py``.
   * - D26
     - high
     - A model whose Rf and gain were fitted from ``keihold_core`` absorbs a wiring slip in the core. One Rf unit
       shorted moves the transistor Zt by 1.16 dB and the model with it, so no model row fails.
     - ``model/keihold_fit.py`` fits the op-amp's gain, poles, input capacitance and output saturation from
       ``tia_opamp`` alone with kit Rf and Cf and the channel's load, Gm and its range from ``gm`` alone, τ_int from
       ``int_opamp`` with one R_int unit and one C_int plate, and Rf, Cf and C_H from one rppd unit and one MIM
       plate times the plan's counts (4, 2, 5, 2 and 4). The model testbench compares the model with the whole
       transistor core at 100 kHz in the held state.
     - ``model_agreement`` at the three corners. The ``short_one_rf_unit`` fault fails it (1.32 dB at tt_1v20_27
       on a patched copy, ``signoff sim`` of the model testbench, extracted TIA op-amp). Tests of the fit and its readers in ``tests/test_model_fit.py``.
   * - D27
     - high
     - Steps used outputs that only another step makes: CI never built the GDS that the layout key needs, the layout
       fault would stop ``make layout`` rather than be judged, the reset test needed the flow's netlist, and the
       iip3 and seq testbenches needed the model's fit.
     - A ``gds`` rule of the Makefile builds ``build/gds/tia_opamp.gds``, and an ``osdi`` rule compiles the model.
       Every rule that simulates, ``make test`` and ``.ci/run`` depend on both. The layout fault's build step is
       ``make gds`` alone, so LVS judges the faulty GDS. The reset testbench synthesises its own gate netlist with
       Yosys. One fit module is called by the model, iip3 and seq testbenches, each at its own corner in its own
       folder.
     - CI from a clean clone. The ``tia_pair_gate_to_other_input`` fault of ``signoff/tia_opamp.toml``, and the
       ``short_one_rf_unit`` and ``drop_restart_branch`` faults, whose builds are ``make gds osdi`` and ``make rtl``.
   * - D15, D24
     - medium, high
     - gm was 56% of the input noise power at ff_1v32_85 (2.14 of 2.86 pA/rtHz), leaving 4.5% against the limit
       before extraction, and a gm budget of 1.5 pA/rtHz would sit at its thermal floor.
     - The budget is gm at most 1.9, TIA op-amp at most 0.9 and a total of at most 2.7 pA/rtHz. The gm has one
       shared tail and a 64/0.3 um pair on 20 pF of C_H. The TIA op-amp's pair is 400/1.2 um on a 200 uA tail. The
       noise testbench sums ngspice's device contributions by block and prints gm_pa, tia_pa, rf_pa and rest_pa
       beside in_pa.
     - ``noise_budget_total``, ``noise_budget_gm`` and ``noise_budget_tia`` rows of the project and ``input_noise``,
       on the extracted op-amp, and ``make corners``. Tests of the block sums in ``tests/test_measure.py``.
   * - D17, D23
     - medium, high
     - The TIA op-amp had 45 dB of differential gain in the channel, so the loop gain at 100 kHz with the 500 Ohm
       source was about 24 dB.
     - The first stage sets its own common mode through 1.6 MOhm to its load gates, with a small cross-coupled pair
       for about 4 dB, and its loads are 3 um long. The CMFB acts on the output stage's PMOS loads. The stability
       testbench prints a_tia_dc_db and a_tia_100k_db (the op-amp's gain with its real load, T times the network's
       transfer) and t_tia_100k_db. The gain is still short of 60 dB at DC, and the loop gain at ss_1v08_m40 is just
       short of 30 dB; both stand in ``signoff/pending`` with their figures and attempts.
     - ``tia_gain_dc`` and ``tia_loop_gain`` rows of the project, on the extracted op-amp.
   * - D18
     - medium
     - The TIA common-mode margin was measured by killing only the mirror node ncm, while the injection through M12
       and M13 stayed live. With both paths held the first cell had 41.5 deg on the schematic and 22 deg extracted.
     - The op-amp's CMFB now acts only through the gate line of the output-stage loads (pcm), and the stability
       testbench holds that node with 1 F. It also fails every CM margin when a kill node sits below 50 mV, since a
       capacitor on a node that the netlist lacks would kill nothing.
     - ``stability_tia_cm`` row, on the extracted op-amp at the three corners. ``make corners`` does not run the
       stability testbench; one ``signoff sim`` of it at the crossing corner ss_1v08_85
       (commit a95e85b, extracted op-amp) gave 65.5 deg.
   * - D28, D40
     - high
     - A start reset the integrator while C_H still held the last correction, so an unchanged restart pulled the hold
       capacitors from 108.5 to 12.8 mV and stepped the output to -85 mV for about 15 us, and a restart in LOOP lost
       the partial correction. Charging C_int from C_H would lose a third of it, and a floating C_int leaks.
     - C_H is now the integrating capacitor, between the summing node and the gm gate, with R_int at 175 kOhm. In
       hold and through the WAKE preset the integrator op-amp ties its inputs and outputs to vcm, so WAKE leaves the
       correction alone and a restart resumes from it. An unchanged restart still moves the output by about 13 mV for
       0.2 us as the switch closes, because the op-amp's output starts at vcm (design notes, the restart failure
       note).
     - ``restart`` testbench and its two rows of the project (excursion of an unchanged restart, cancellation time
       of a changed one), and the start-up cancellation from C_H at the opposite full scale. Unmet rows stand in
       ``signoff/pending`` with their figures.
   * - D29
     - medium
     - Nothing checked the model's loop: with the correction's sign flipped the model still met model_agreement,
       and the seq testbench began already cancelled.
     - The model integrates on C_H with int_en and int_rst as ports. The model testbench runs one cancellation of a
       10 mV source on the transistor core and on the model and compares the held correction and the loop's time
       constant. The seq testbench starts the model from zero correction. The seq and model testbenches refuse a
       library older than its sources.
     - ``model_correction`` (within 3%) and ``model_loop_time`` (within 15%) rows of the project at the three
       corners. With ``signoff sim`` of the model testbench (schematic cells, extracted op-amp) the errors were
       0.26, 0.10 and 0.33% and 0.69, 0.17 and 2.09% at tt_1v20_27, ss_1v08_m40 and ff_1v32_85. The planted fault
       ``tests/faults/flip_model_correction.patch`` must fail ``model_correction``.
   * - D33
     - medium
     - 77% of the residual's variance came from the integrator's first-stage NMOS loads, 0.75 mV sigma in all.
     - Returning C_H's summing plates to vcm in hold leaves (1 - 2*Rf*Gm), about 8%, of the integrator's offset at
       the output, so the loads kept their size and their ff headroom. The input pair's comment now says so.
     - ``residual_offset`` row. 64 samples at tt_1v20_27 (``signoff sim`` of the channel testbench with 64 samples
       at commit 0763609, schematic cells, extracted op-amp): sigma 0.112 mV signed, worst 0.461 mV.
   * - D30
     - high
     - The out-of-band IIP3 row was met only on the model, whose only nonlinearity is a tanh at the output. On
       transistors the held core gave about -0.3 dBm at tt_1v20_27 with -30 dBm tones.
     - The ``iip3_tran`` testbench drives the held core with two tones of equal available power at 10 and 19.9 MHz
       from 500 Ohm a side, at -36 and -42 dBm, reads IM3 at 100 kHz and fails a run whose IM3 slope is off 3 by more
       than 0.3. Stage by stage, the weak-inversion input pair makes most of the IM3, from the tones' error voltage
       across it, and the output NMOS a smaller, partly cancelling share. A wider input range costs current or
       noise that their rows have no room for, so the op-amp was made more linear through its gain at 10 MHz: the
       1.5 pF of Miller capacitance that only the narrow modes need is switched in by an nc input, and the default
       mode keeps 3.1 pF. The figure rose from -6.0 to -3.7 dBm at tt_1v20_27 (-3.2 to -4.4 dBm over the three
       corners, ``signoff run --only spec`` at commit 5229fc1, extracted op-amp). The design notes give the figures.
       The model's nonlinearity now sits where the transistors' is, as a tanh of the input pair's voltage with its
       scale fitted from the leaf cell's pair current at the same corner, so the specification's model IIP3 row
       reads what the model gives, -4.60, -4.37 and -5.24 dBm at tt_1v20_27, ss_1v08_m40 and ff_1v32_85 (``signoff sim`` of iip3 at commit 90be13a), and
       stands unmet in ``signoff/pending``.
     - ``oob_iip3_transistor`` stretch row of the project at the three corners, listed unmet in
       ``signoff/pending``. ``oob_iip3_model_agreement`` row of the project (model against transistors within 3 dB,
       both from one iip3_tran run): 0.61, 0.71 and 0.57 dB at the three corners (``signoff sim`` at commit
       90be13a). Tests with a known cubic, gain referral and slope checks in ``tests/test_iip3_tran.py``.
   * - D31, D41
     - high
     - The class-A output stage gave 14 dB at ss_1v08_m40 while its PMOS loads carried the same current and gave
       nothing, and a floating level shift does not fit in 1.08 V.
     - Half of each output PMOS follows x1 through a 4.8 pF capacitive shift, and half takes the CMFB's pcm line.
       The output NMOS is 2 um long and the cross-coupled pair is larger. Recorded as the fourth attempt at each gain
       row. The shift's corner, first near 19 kHz, is now near 40 kHz, because its slower bias held the power-up
       past 20 us once the first stage's sense node was held still.
     - ``tia_loop_gain`` row, met at 32.4 to 33.6 dB. ``tia_gain_dc`` row, 53.4 to 54.4 dB, stands unmet with four
       attempt records (``signoff run --only spec`` at commit 5229fc1, extracted op-amp).
   * - D32, D41
     - medium, high
     - The TIA output devices took their gate from the Vgs of 3 um first-stage loads, so their current followed the
       corner, and the hold current was 0.95 mA at ff_1v32_85 against 0.78 at tt. A capacitive shift leaves M5 and
       M6 on x1, so it would not fix that.
     - The first-stage loads and the output NMOS are both 2 um long, so the output current is a fixed multiple of the
       tail's. Half of each load is self-biased and half is on the CMFB, which closes the two-stage common-mode loop
       again. The stability testbench breaks that loop at na, the error pair's output, from which every CMFB path
       starts. The channel testbench prints the supply current of each block beside idd_hold_ma, read from 0 V
       probes on each block's supply in ``keihold_core``, and fails unless they add up to the total.
     - ``hold_current_all_corners`` row of the project (0.74 to 0.84 mA) and ``stability_tia_cm`` (47.2 deg at worst,
       ff_1v32_85), at the three corners (``signoff run --only spec`` at commit 5229fc1, extracted op-amp). Tests of
       the block currents in ``tests/test_measure.py``.
   * - D34, D42
     - medium
     - The TIA op-amp's MIM and rppd rows were not mirrored, the shifted PMOS gates of a class-AB stage follow x1,
       which is referred to vss, and no testbench showed the channel's supply rejection.
     - Every row of the layout is mirrored about the input pair's axis, capacitors and resistors included, with side
       pairs on tracks of equal length and shared nets on the axis. The ``psrr`` testbench puts a ripple on vdd of
       the held channel at 100 kHz and 1 MHz and prints the ripple over the differential output and the output
       common mode over the ripple. Half of each output PMOS on pcm and a 65 kHz low-pass on the CMFB's reference
       keep the output common mode below the supply's ripple. With mismatch the row first read 38.5 dB: the CMFB
       moved x1 to balance the shifted PMOS half against the ripple, and the first-stage loads' mismatch turned
       that differential, and the gm cell held the TIA inputs to an unfiltered reference, so its sinks carried a
       common-mode current through Rf. The loads' sense node now has 5 pF to a replica of its level, and the gm
       cell's reference passes the TIA's low-pass.
     - ``psrr_dm`` (94.3 dB at worst), ``psrr_dm_mismatch`` (45.1 dB at worst over 24 samples) and ``psrr_cm``
       (-4.2 dB at worst) rows of the project at the three corners, on the extracted op-amp, ``signoff run --only
       spec`` at commit 5229fc1.
   * - D37
     - low
     - No output swing was stated. At ss_1v08_m40 the output clipped near 0.62 V a side of peak difference.
     - The ``swing`` testbench steps a 100 kHz tone on the held channel from 10 to 400 mV of emf and takes the gain
       against the source's short-circuit current, emf over 1 kOhm, so compression shows where the output clips and
       not where the inputs leave virtual ground. It prints the output amplitude at 1 dB of compression.
     - ``output_swing`` row of the project (at least 0.4 V peak differential, 0.78 V at worst, ss_1v08_m40,
       against 0.93 V before the changes of commit 5229fc1, whose cause was not isolated) at the three corners.
       Tests with known compressions in ``tests/test_swing_psrr.py``.
   * - D39
     - high
     - The op-amp must serve Cf from about 2 pF (feedback factor near 0.3) to about 42 pF (near 0.9), and the modes
       above 5 MHz need about twice its unity-gain frequency.
     - An hb input doubles the tail and adds self-biased load for the extra current, and an nc input adds 1.5 pF to
       the 3.1 pF of Miller capacitance for the narrow modes; both are tied low in ``keihold_core``. The stability
       testbench adds the op-amp alone with the channel's Rf and Cf of 2 pF with hb high and nc low, and 42 pF with
       hb low and nc high, each with the 2 pF source alone and with 500 Ohm a side, and prints the op-amp's
       unity-gain frequency with its load in both settings (61 and 129 MHz at tt_1v20_27, extracted). Its Cf is
       ideal, because the bandwidth array is not built yet.
     - ``pm_tia_wide`` (52.7 deg at worst) and ``pm_tia_narrow`` (50.1 deg at worst) rows of the project at the
       three corners, ``signoff run --only spec`` at commit 5229fc1.
   * - none
     - unrated
     - Documents stated supply rejection and the TIA margin beyond their testbenches' conditions, ignored offsets
       beyond the range, and misworded the load.
     - Conditions and wind-up stated, circuit unchanged.
     - no test, found by channel runs outside the testbenches

# keihold

keihold is the baseband transimpedance amplifier of a direct-conversion LTE/WCDMA receiver, at transistor level in
IHP SG13G2. It turns the mixer's differential output current into voltage with a transimpedance of 10 kOhm
(80 dBOhm), and removes the input DC offset with a sample-and-hold feedback loop. After a local-oscillator change
the loop is closed for 48 us, the integrator output is sampled onto hold capacitors at the transconductor gates, the
switches open and the integrator is powered down. The held correction then keeps cancelling the offset with no
high-pass corner in the signal path. A window comparator can test the residual offset at the end of a run.

```
                                   Rf 5 kOhm || Cf 12.5 pF, each side
  inp ──┬──────────────┬────────────/\/\/────────────┬──────────────► outp
  inn ──┤              └──► tia_opamp (PMOS in, CMFB) ┤──────────────► outn
        │                                            ├──► R_int ──► int_opamp ──► sample_switch ──► C_H (hp, hn)
        │                                            │              (C_int)                             │
        └──◄── correction current ◄──────── gm ◄─────┼─────────────────────────────────────────────────┘
                                                     └──► window_comp ──► hi, lo
  clk, rst_n, start, tm ──► sequencer ──► int_en, int_rst, loop, cmp_en, strobe, flag, busy
```

## Ports

The subcircuit `keihold` (`cells/keihold.sp`) has its pins in this order:
`inp inn outp outn ibias clk rst_n start tm flag busy vdd vss`. An instance needs the kit's models, both cell
files, the sequencer library that `make rtl` builds, and `ROOT` pointing at this folder:

```
.include cells/keihold_core.sp
.include cells/keihold.sp
iref vdd ibias 10u
xch inp inn outp outn ibias clk rst_n start tm flag busy vdd 0 keihold
```

| Port | Direction | Meaning |
|---|---|---|
| inp, inn | analog in | mixer current, virtual ground at the common mode vcm |
| outp, outn | analog out | differential output, common mode vcm; a current into inp lowers v(outp, outn) |
| ibias | analog in | 10 uA into the pin |
| clk | digital in | 2 MHz |
| rst_n | digital in | asynchronous, low forces the idle hold state with every output low |
| start | digital in | high for at least two clock periods runs one cancellation; a start while busy restarts it |
| tm | digital in | 1 adds the window test; it is synchronised with start and must be stable from the rise of start until busy rises |
| flag | digital out | 1 means the output was inside the window; valid when busy falls, cleared when a run begins |
| busy | digital out | high while a cancellation runs |
| vdd, vss | supply | 1.08 V to 1.32 V, -40 C to 85 C |

Logic inputs switch at 0.45 and 0.55 of vdd, and logic outputs swing from 0 to vdd. vcm is set by the bias block and
moves with the corner. In the held state it was 0.30 V at ss_1v08_m40, 0.48 V at tt_1v20_27 and 0.68 V at ff_1v32_85
at the outputs, and within 4 mV of that at the inputs (`signoff sim` of the ac testbench at commit 9c83272, with the
earlier class-A TIA op-amp extracted; vcm comes from the bias cell, which has not changed since). The datasheet
gives it from the run that made the datasheet.

The correction range is +-15 uA of differential input current, 1.5 times the 10 uA that the 10 mV source offset of
the testbenches drives through 500 Ohm per side. An offset beyond the range leaves the held correction at the end of
its travel. The next cancellation of an offset of the same sign can then fail to settle within the 48 us loop (it
failed at ff_1v32_85 in a run of the whole channel outside the testbenches), and a second start completes it. No
testbench starts from a correction beyond the range.

The sequencer acts on start at the third rising clock edge after it rises, 1.0 to 1.5 us later. It then spends
4 us on integrator wake and reset, 48 us with the loop closed, 1 us while the integrator still drives the open
switches and 0.5 us in DONE, and with tm 4.5 us on the window test before DONE. From a start just after a clock
edge to busy falling, the seq testbench measured 55.0 us without tm and 59.5 us with it (the Verilog-A model with
the RTL through d_cosim, in the CI run named under Results).

The window comparator's thresholds are about +-15 mV times Zt/10 kOhm at the output. `make tester`'s OFFSET forces
OFFSET/10 kOhm of differential input current 1 us after the switch opens, which is OFFSET at the output at 80 dBOhm.
The datasheet, `doc/datasheet.md`, gives each row's conditions and its main curves.

## Results

The figures below come from the `signoff run signoff/keihold.toml` that `.ci/run` made in a clean clone at commit
e0214f5, with the TIA op-amp as Magic extracts it from its drawn layout and every other block as its schematic with
estimated wire loads. Worst is over tt_1v20_27, ss_1v08_m40 and ff_1v32_85, with 8 fixed-seed mismatch samples a
corner where the row has samples. That run ended SIGNOFF OPEN: everything that failed is on the open-items list,
which holds the TIA op-amp's DC gain row, recorded as out of reach after four attempts, and three stretch rows. The
three planted faults (integrator polarity, one Rf unit shorted, the restart branch dropped) were caught. In the same
CI run, `signoff run signoff/tia_opamp.toml` ended SIGNOFF PASS, with DRC, LVS, the cell's own row and the planted
layout fault caught. The drawn TIA op-amp measures 347.1 by 313.9 um (108,950 um2 by signoff's count).
`doc/datasheet.md` was generated from that run and gives every row with its conditions.

| Row | Limit | Worst | At |
|---|---|---|---|
| Channel transimpedance, typical | 78 to 82 dBOhm | 79.98 dBOhm | tt_1v20_27 |
| Channel and AC transimpedance, every corner | 78 to 82 dBOhm | 79.17 dBOhm (up to 80.71) | ff_1v32_85 |
| Residual output offset | at most 5 mV | 2.07 mV | ss_1v08_m40, sample 4 |
| Cancellation time | at most 50 us | 12.0 us | ss_1v08_m40 |
| Hold drift over 200 us at 85 C | at most 1 mV | 0.30 mV | ff_1v32_85 |
| Input noise at 1 MHz, 2 pF source (.noise estimate) | at most 3.0 pA/rtHz | 2.53 pA/rtHz | ff_1v32_85 |
| Noise budget: total, gm, TIA op-amp | 2.7, 1.9, 0.9 pA/rtHz | 2.53, 1.87, 0.87 | ff_1v32_85 |
| Test flag, +-5 mV passes and +-25 mV fails | as stated | as stated in all 24 runs of each | every corner |
| Supply current in hold, typical and every corner | at most 0.9 mA | 0.793 mA; 0.838 mA | tt_1v20_27; ff_1v32_85 |
| Bandwidth (stretch) | 2.0 to 3.2 MHz | 1.67 MHz, unmet (up to 2.30) | ss_1v08_m40 |
| Phase margin: TIA with 500 Ohm source per side, TIA CM (every CMFB path broken) | at least 45 deg | 90.0, 47.2 deg | ss_1v08_m40, ff_1v32_85 |
| Phase margin, TIA alone with Cf 2 pF (high bias) and 42 pF (narrow section on) | at least 45 deg | 52.7, 50.1 deg | ff_1v32_85, ss_1v08_m40 |
| Phase margin: integrator, integrator CM, gm CM | at least 45 deg | 87.0, 58.4, 72.0 deg | ff, ff, ss |
| Phase margin, offset cancellation loop | at least 60 deg | 88.8 deg | ss_1v08_m40 |
| Power-up settling, integrator wake after reset | at most 20 us, 4 us | 15.7 us, 0 us | tt_1v20_27 |
| Headroom, smallest Vds - Vdsat | at least 50 mV | 59.7 mV | ff_1v32_85 |
| TIA op-amp gain at DC in the circuit | at least 60 dB | 53.4 dB, unmet | ss_1v08_m40 |
| TIA loop gain at 100 kHz | at least 30 dB | 32.4 dB | ss_1v08_m40 |
| Output swing at 1 dB compression, 100 kHz | at least 0.4 V peak | 0.78 V | ss_1v08_m40 |
| Supply rejection, differential, no held correction (no source offset), no mismatch | at least 60 dB | 94.3 dB | ff_1v32_85 |
| Supply rejection, differential, no held correction (no source offset), each mismatch sample | at least 40 dB | 45.1 dB | ss_1v08_m40, sample 6 |
| Output common mode over supply ripple | at most 0 dB | -4.2 dB | ff_1v32_85 |
| Model against the transistor core, Zt at 100 kHz | at most 0.5 dB | 0.0008 dB | ss_1v08_m40 |
| Out-of-band IIP3 on the model (stretch) | at least 9 dBm | not measured (IM3 slope off 3) at two corners; 12.45 dBm | tt_1v20_27, ff_1v32_85; ss_1v08_m40 |
| Out-of-band IIP3 on transistors (stretch) | at least 9 dBm | -4.4 dBm, unmet (up to -3.2) | ff_1v32_85 |
| Sequencer testbench (model and RTL in d_cosim), failed checks | 0 | 0 of 208 | one run |
| Sequencer reset test in Icarus, unknown outputs (RTL and gates) | 0 | 0 | one run |
| Sequencer flow: routing violations, setup and hold slack | 0, at least 0 ns | 0, 397.9 ns, 0.064 ns | slow and fast Liberty |
| Sequencer outputs not driven from a flop in the routed netlist | 0 | 0 | one run |

The supply rejection rows hold no correction, because the psrr testbench has no source offset and sets the held
nodes to vcm. With a held correction, such as the 10 uA of the 10 mV source, the differential rejection is far lower
and falls as the correction grows. It is not given here. The TIA's differential margin is measured with the
channel's 500 Ohm per side. With the 2 pF source alone, the margin of the default mode is much smaller, and it is not
given here.

The TIA op-amp's DC gain row is unmet after four recorded attempts, each written up in `doc/attempts/` and named by
the row's `out_of_reach`, and it stays open. The design notes give the causes of the unmet rows.

Timings on this machine's 8 cores: `.ci/run` in a clean clone took 18.5 min in all, of which the spec rows of
`signoff/keihold.toml` took 15.1 min and its three planted faults 2.9 min. In that clone afterwards,
`make datasheet`, `make model CORNER=ff_1v32_85` and `make layout` each ran and succeeded. `make corners` took
10.7 min with 8 runs at once on the circuit and testbenches of commit b4a93bb, with only documents changed beside
them (every row met at the six crossing corners but the TIA loop gain at ss_1v08_85, 28.8 dB, and the DC gain; see
Crossing corners). `make mismatch` took 66.9 min at commit 82b079e, on this circuit, and met every residual and
flag decision in 128 samples (worst residual 2.07 mV).

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `keihold_core.sp` and `keihold.sp` are the parents |
| `layout/tia_opamp.py` | the TIA op-amp's layout, placed and wired from the kit's PCells (KLayout Python) |
| `rtl/` | the sequencer in SystemVerilog and its d_cosim wrapper |
| `model/` | the channel's Verilog-A model (`keihold.va`, compiled by OpenVAF) and its fit from the leaf cells (`keihold_fit.py`) |
| `flow/` | the sequencer's configuration, SDC and clock tree hooks for the OpenROAD flow, run by `benches/flow.py` |
| `benches/` | ngspice testbenches, the command testbenches (`headroom.py`, `model.py`, `iip3.py`, `iip3_tran.py`, `seq.py`, `reset.py`, `flow.py`) and `measure.py`, the figures taken from the waveforms |
| `signoff/` | the sign-off configurations, the locked limits and the open items (`signoff/pending`) |
| `sweeps/corners.toml` | the six crossing corners, for `make corners` (outside `signoff/`, so CI does not run it) |
| `scripts/` | designer runs behind `make sim` and `make tester`, the sweeps, the datasheet generator, the layout picture and `net_caps.py`, the side balance of an extracted netlist |
| `doc/` | the datasheet, the design review table, design notes, sweep tables and plots (each names the run that made it) |

## Use

```
make sim CORNER=tt_1v20_27        # one cancellation at a corner, prints the residual offset
make tester TM=1 OFFSET=-25m      # one test-mode run with a forced offset, prints the flag and the output step
make layout                       # draws the TIA op-amp, runs signoff on it (DRC, LVS, its own row), and its PNG
make model CORNER=ss_1v08_m40     # fits the model at a corner and prints its Zt error against the transistor core
make flow                         # the sequencer through the OpenROAD flow, prints routing violations and slack
make datasheet                    # doc/datasheet.md and its plots, from the last whole signoff run of keihold.toml
make test                         # pytest, signoff run on every configuration in signoff/, then the open items
make corners                      # channel, ac, noise, drift, flag, headroom, stability, swing and psrr at the six crossing corners
make mismatch                     # 64 mismatch samples of channel and flag at typical, 32 at ss_1v08_m40 and ff_1v32_85
```

`make sim` and `make tester` take any corner of `signoff/keihold.limits.toml` and list the valid ones when given
another. Each call runs in a folder of its own under `build/runs/`, so calls can run at once, and a failed
simulation fails the call. OFFSET must lie within 100 mV, because the window test compares the output with about
15 mV. `make model` and `make datasheet` stop with a clear error on an unknown corner or when the whole sign-off
run has not been made. The sweeps write `doc/corners.rst`,
`doc/mismatch.rst` and `doc/mismatch_residual.png`, misses included, with the commit that made them.

The project needs ngspice 45, Verilator (through ngspice's vlnggen, for the sequencer in d_cosim), OpenVAF (for
the model), Icarus Verilog and Yosys (for the reset test), OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME` (for the flow), the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python with its `klayout.db` module as
`$PYTHON_EXE` (for the layout), Python 3.11 with NumPy, SciPy, Matplotlib and pytest (`requirements.txt`), and
`signoff`, the sign-off command of this design
environment, which runs Magic and Netgen for the extraction and LVS. `signoff run` is the sign-off. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open-items list.
`.ci/run` installs the Python packages, builds the sequencer, the GDS and the model, and runs `make test`.

Not built: the bandwidth modes (a 5-bit Cf array, and the code that drives the TIA op-amp's high-bias input hb and
its narrow modes' Miller section nc, both tied low in `keihold_core`) and the layouts of every block but the TIA
op-amp.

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

| Port | Direction | Meaning |
|---|---|---|
| inp, inn | analog in | mixer current, virtual ground at the common mode vcm |
| outp, outn | analog out | differential output, common mode vcm |
| ibias | analog in | 10 uA into the pin |
| vdd, vss | supply | 1.08 V to 1.32 V |
| clk | digital in | 2 MHz |
| rst_n | digital in | asynchronous, low forces the idle hold state |
| start | digital in | high for at least two clock periods runs one cancellation; a start while busy restarts it |
| tm | digital in | 1 adds the window test; it is synchronised with start and must be stable from the rise of start until busy rises |
| flag | digital out | 1 means the output was inside the window; valid when busy falls, cleared when a run begins |
| busy | digital out | high while a cancellation runs |

A run takes 59.5 us after the synchronised start: 4 us of integrator wake and reset, 48 us with the loop closed,
1 us while the integrator still drives the open switches, and with tm the 4.5 us window test and one cycle for
flag to settle before busy falls.

## Results

The figures below come from one `signoff run signoff/keihold.toml` of 2026-12-23 at commit 8665b60, on the
schematic with estimated wire loads (no layout is drawn yet). Worst is the worst value over the corners
tt_1v20_27, ss_1v08_m40 and ff_1v32_85, and over 8 fixed-seed mismatch samples at each corner where the row has
samples. That run ended SIGNOFF OPEN. Every row that could be measured was met except the stretch bandwidth at
ss_1v08_m40, and what is not built yet is listed in `signoff/pending`.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| Channel transimpedance, 100 kHz tone after hold, typical | 78 to 82 dBOhm | 79.94 dBOhm | tt_1v20_27 | run 8665b60, schematic |
| Channel transimpedance, every corner | 78 to 82 dBOhm | 79.13 dBOhm (up to 80.68) | ff_1v32_85 | run 8665b60, schematic |
| Transimpedance, loop held (AC) | 78 to 82 dBOhm | 79.13 dBOhm (up to 80.68) | ff_1v32_85 | run 8665b60, schematic |
| Residual output offset | at most 5 mV | 1.75 mV | ss_1v08_m40, sample 4 | run 8665b60, schematic |
| Cancellation time | at most 50 us | 12.3 us | ss_1v08_m40 | run 8665b60, schematic |
| Hold drift over 200 us at 85 C | at most 1 mV | 0.27 mV | ff_1v32_85 | run 8665b60, schematic |
| Input noise at 1 MHz, 2 pF source (.noise estimate) | at most 3.0 pA/rtHz | 2.86 pA/rtHz | ff_1v32_85 | run 8665b60, schematic |
| Test flag, forced +5 mV and -5 mV | passes | passes in all 24 runs of each | every corner | run 8665b60, schematic |
| Test flag, forced +25 mV and -25 mV | fails | fails in all 24 runs of each | every corner | run 8665b60, schematic |
| Supply current in hold | at most 0.9 mA | 0.562 mA | tt_1v20_27 | run 8665b60, schematic |
| Bandwidth, loop held (stretch) | 2.0 to 3.2 MHz | 1.86 MHz, unmet (up to 2.60) | ss_1v08_m40 | run 8665b60, schematic |
| Phase margin, TIA differential loop | at least 45 deg | 86.6 deg | ff_1v32_85 | run 8665b60, schematic |
| Phase margin, TIA common-mode loop | at least 45 deg | 50.2 deg | ff_1v32_85 | run 8665b60, schematic |
| Phase margin, integrator differential loop | at least 45 deg | 88.3 deg | ff_1v32_85 | run 8665b60, schematic |
| Phase margin, integrator common-mode loop | at least 45 deg | 63.1 deg | ff_1v32_85 | run 8665b60, schematic |
| Phase margin, transconductor common-mode loop | at least 45 deg | 82.8 deg | ss_1v08_m40 | run 8665b60, schematic |
| Phase margin, offset cancellation loop | at least 60 deg | 88.7 deg | ss_1v08_m40 | run 8665b60, schematic |
| Output common mode settled after the supply ramp | at most 20 us | 10.1 us | ss_1v08_m40 | run 8665b60, schematic |
| Integrator settled after power-up from hold | at most 4 us | 0.41 us | ss_1v08_m40 | run 8665b60, schematic |

Not measured yet: the out-of-band IIP3 (stretch, on the model), the model's agreement with the transistors, the
sequencer's self-checking testbench and reset test, and its flow through OpenROAD.

That whole `signoff run` took 282 s of wall time on 8 cores, with one ngspice thread for each run. One flag
testbench at ss_1v08_m40 with no mismatch (`signoff sim -j 1 signoff/keihold.toml flag --corner ss_1v08_m40
--samples 0`, four test-mode cancellations in one transient) took 47 s of wall time on one thread.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `keihold_core.sp` and `keihold.sp` are the parents |
| `layout/tia_opamp.py` | the TIA op-amp's layout, placed and wired from the kit's PCells (KLayout Python) |
| `rtl/` | the sequencer in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice testbenches, `headroom.py` (a command testbench) and `measure.py`, the figures taken from the waveforms |
| `signoff/` | the sign-off configurations, the locked limits and the open items (`signoff/pending`) |
| `sweeps/corners.toml` | the six crossing corners, for `make corners` (outside `signoff/`, so CI does not run it) |
| `scripts/` | designer runs behind `make sim` and `make tester`, the sweeps, and the layout picture |
| `doc/` | the design review table, design notes, sweep tables and plots (each names the run that made it) |

## Use

```
make sim CORNER=tt_1v20_27        # one cancellation at a corner, prints the residual offset
make tester TM=1 OFFSET=-25m      # one test-mode run with a forced offset, prints the flag and the output step
make layout                       # draws the TIA op-amp, runs signoff on it (DRC, LVS, its own row), and its PNG
make test                         # pytest, signoff run on every configuration in signoff/, then the open items
make corners                      # channel, ac, noise, drift, flag and headroom at the six crossing corners
make mismatch                     # 64 mismatch samples of channel and flag at typical, 32 at ss_1v08_m40 and ff_1v32_85
```

`make sim` and `make tester` take any corner of `signoff/keihold.limits.toml` and list the valid ones when given
another. Each call runs in a folder of its own under `build/runs/`, so calls can run at once, and a failed
simulation fails the call. OFFSET must lie within 100 mV, because the window test compares the output with about
15 mV. `make model` and `make datasheet` say that those parts are not built yet. The sweeps write `doc/corners.rst`,
`doc/mismatch.rst` and `doc/mismatch_residual.png`, misses included, with the commit that made them.

The project needs ngspice 45, Verilator (through ngspice's vlnggen, for the sequencer in d_cosim), the IHP SG13G2
kit under `$PDK_ROOT`, KLayout's Python with its `klayout.db` module as `$PYTHON_EXE` (for the layout), Python 3.11
with NumPy, Matplotlib and pytest (`requirements.txt`), and `signoff`, the sign-off command of this design
environment, which runs Magic and Netgen for the extraction and LVS. `signoff run` is the sign-off. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open-items list.
`.ci/run` installs the Python packages, builds the sequencer and the GDS, and runs `make test`.

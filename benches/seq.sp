keihold seq: sequencer in d_cosim around the channel model, every state, restarts and resets

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 10u

* SOURCE
vsrc srcp srcn dc 10m
rsrcp srcp inp 500
rsrcn srcn inn 500
cinp inp 0 2p
cinn inn 0 2p

* LOAD
coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k

* CHANNEL MODEL
* The sequencer's outputs are low at the operating point, so the model's integrator is off and C_H empty, and the
* first run is a whole cancellation from zero correction.
nchannel inp inn outp outn ibias loop int_en int_rst vdd 0 keihold_fit

* FORCED OFFSET
* OFFSET/10 kOhm from inp to inn, 1 us after the switch opens, removed 1 us after busy falls
iforce1 inp inn pulse(0 5e-07 56.51u 1n 1n 6u 1)
iforce2 inp inn pulse(0 -5e-07 175.51u 1n 1n 6u 1)
iforce3 inp inn pulse(0 2.5e-06 237.51u 1n 1n 6u 1)
iforce4 inp inn pulse(0 -2.5e-06 299.51u 1n 1n 6u 1)

* CLOCK
vclk clk 0 pulse(0 {vdd} 0 1n 1n 249n 500n)

* START
* One source a start, in series, each high for two clock periods from just after a rising edge.
vstart01 start s01 pulse(0 {vdd} 2.01u 1n 1n 1u 1)
vstart02 s01 s02 pulse(0 {vdd} 64.01u 1n 1n 1u 1)
vstart03 s02 s03 pulse(0 {vdd} 121.01u 1n 1n 1u 1)
vstart04 s03 s04 pulse(0 {vdd} 183.01u 1n 1n 1u 1)
vstart05 s04 s05 pulse(0 {vdd} 245.01u 1n 1n 1u 1)
vstart06 s05 s06 pulse(0 {vdd} 307.01u 1n 1n 1u 1)
vstart07 s06 s07 pulse(0 {vdd} 331.01u 1n 1n 1u 1)    $ restart in LOOP, 40 cycles in
vstart08 s07 s08 pulse(0 {vdd} 388.01u 1n 1n 1u 1)
vstart09 s08 s09 pulse(0 {vdd} 441.01u 1n 1n 1u 1)    $ restart in the last cycle of RELEASE
vstart10 s09 s10 pulse(0 {vdd} 506.01u 1n 1n 1u 1)
vstart11 s10 s11 pulse(0 {vdd} 513.01u 1n 1n 1u 1)
vstart12 s11 s12 pulse(0 {vdd} 532.01u 1n 1n 1u 1)
vstart13 s12 s13 pulse(0 {vdd} 589.01u 1n 1n 1u 1)
vstart14 s13 s14 pulse(0 {vdd} 648.01u 1n 1n 1u 1)
vstart15 s14 0 pulse(0 {vdd} 709.51u 1n 1n 1u 1)

* TEST MODE
* tm rises with start and falls one cycle after busy rises.
vtm01 tm t01 pulse(0 {vdd} 2.01u 1n 1n 2u 1)
vtm03 t01 t03 pulse(0 {vdd} 121.01u 1n 1n 2u 1)
vtm04 t03 t04 pulse(0 {vdd} 183.01u 1n 1n 2u 1)
vtm05 t04 t05 pulse(0 {vdd} 245.01u 1n 1n 2u 1)
vtm08 t05 t08 pulse(0 {vdd} 388.01u 1n 1n 2u 1)
vtm09 t08 t09 pulse(0 {vdd} 441.01u 1n 1n 2u 1)
vtm12 t09 t12 pulse(0 {vdd} 532.01u 1n 1n 2u 1)
vtm13 t12 t13 pulse(0 {vdd} 589.01u 1n 1n 2u 1)
vtm14 t13 t14 pulse(0 {vdd} 648.01u 1n 1n 2u 1)
vtm15 t14 0 pulse(0 {vdd} 709.51u 1n 1n 2u 1)

* RESET
* Asserted 300 ns after a rising edge for two cycles, in IDLE, WAKE, LOOP, RELEASE, TEST, STROBE and DONE. Its
* edges stay away from the clock's, because d_cosim orders a reset release and a clock edge at one instant freely.
vrst0 rst_n r0 pwl(0 0 1.3u 0 1.301u {vdd})
vrst1 r0 r1 pulse(0 {-vdd} 502.8u 1n 1n 1u 1)
vrst2 r1 r2 pulse(0 {-vdd} 509.8u 1n 1n 1u 1)
vrst3 r2 r3 pulse(0 {-vdd} 528.8u 1n 1n 1u 1)
vrst4 r3 r4 pulse(0 {-vdd} 586.3u 1n 1n 1u 1)
vrst5 r4 r5 pulse(0 {-vdd} 645.3u 1n 1n 1u 1)
vrst6 r5 r6 pulse(0 {-vdd} 706.8u 1n 1n 1u 1)
vrst7 r6 0 pulse(0 {-vdd} 768.8u 1n 1n 1u 1)

* WINDOW
* A behavioural window at +-15 mV of v(outp, outn), enabled by cmp_en and read while strobe is high. It stands in
* for the transistor window comparator, which the flag testbench judges.
bhi hi 0 v = {vdd} * u(v(cmp_en) - {vdd/2}) * u(v(strobe) - {vdd/2}) * u(v(outp, outn) - 15m)
blo lo 0 v = {vdd} * u(v(cmp_en) - {vdd/2}) * u(v(strobe) - {vdd/2}) * u(-15m - v(outp, outn))

* SEQUENCER
* as in the top cell: d_cosim takes the vectors' bits MSB first
abin [clk rst_n start tm hi lo] [d_clk d_rst_n d_start d_tm d_hi d_lo] seq_in
aseq [d_lo d_hi d_tm d_start d_rst_n d_clk] [d_busy d_flag d_strobe d_cmp_en d_loop d_int_rst d_int_en] seq
aout [d_int_en d_int_rst d_loop d_cmp_en d_strobe d_flag d_busy] [int_en int_rst loop cmp_en strobe flag busy] seq_out

.model seq d_cosim simulation="$ROOT/build/cosim/keihold_cosim.so" delay=100p
.model seq_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=100p fall_delay=100p
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.control
tran 10n 773u 0 50n
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata seq.dat clk rst_n start tm hi lo int_en int_rst loop cmp_en strobe flag busy vd
.endc
.end

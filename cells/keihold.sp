.subckt keihold inp inn outp outn ibias clk rst_n start tm flag busy vdd vss

* ANALOG CORE
xcore inp inn outp outn outp outn intp intn intp intn ibias int_en int_rst loop cmp_en strobe hi lo hp hn vdd vss
+ keihold_core

* SEQUENCER
* Verilator model of rtl/keihold_seq.sv, built by make. d_cosim takes the vectors' bits MSB first.
abin [clk rst_n start tm hi lo] [d_clk d_rst_n d_start d_tm d_hi d_lo] seq_in
aseq [d_lo d_hi d_tm d_start d_rst_n d_clk] [d_busy d_flag d_strobe d_cmp_en d_loop d_int_rst d_int_en] seq
aout [d_int_en d_int_rst d_loop d_cmp_en d_strobe d_flag d_busy] [int_en int_rst loop cmp_en strobe flag busy] seq_out

.model seq d_cosim simulation="$ROOT/build/cosim/keihold_cosim.so"
.model seq_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=100p fall_delay=100p
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.ends keihold

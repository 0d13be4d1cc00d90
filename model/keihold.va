// Behavioural model of the keihold channel, its parameters fitted from the leaf cells.

`include "constants.vams"
`include "disciplines.vams"

module keihold_va(inp, inn, outp, outn, ibias, loop, int_en, int_rst, vdd, vss);
    inout inp, inn, outp, outn, ibias, loop, int_en, int_rst, vdd, vss;
    electrical inp, inn, outp, outn, ibias, loop, int_en, int_rst, vdd, vss;
    electrical x0, x1, x2, sump, sumn, intp, intn, hp, hn;

    // TIA
    parameter real a0 = 450 from (0:inf);           // op-amp differential gain at DC, loaded as in the channel
    parameter real f_p = 250e3 from (0:inf);        // its dominant pole
    parameter real f_z = 20e3 from (0:inf);         // the class-AB level shift's corner: the gain steps up by
    parameter real f_q = 20e3 from (0:inf);         // f_q / f_z between these two
    parameter real f_p2 = 20e6 from (0:inf);        // second pole, near the out-of-band tones
    parameter real f_r = 60e6 from (0:inf);         // right-half-plane zero, excess phase near them
    parameter real v_lin = 0.15 from (0:inf);       // input pair's linear range, the scale of its tanh
    parameter real v_sat = 0.8 from (0:inf);        // differential output swing of the tanh
    parameter real c_in = 1e-12 from [0:inf);       // differential input capacitance
    parameter real r_f = 5e3 from (0:inf);
    parameter real c_f = 12.5e-12 from [0:inf);
    parameter real vcm = 0.5;
    parameter real r_bias = 50e3 from (0:inf);      // ibias pin to vss

    // INTEGRATOR
    // C_H is the integrating capacitor, so R_int is tau_int / c_h.
    parameter real tau_int = 3.5e-6 from (0:inf);
    parameter real a_int = 1e4 from (0:inf);
    parameter real g_tie = 3e-3 from (0:inf);       // summing-node ties to vcm, about 300 Ohm

    // SAMPLE AND HOLD
    // Open, the switch still conducts g_on*exp(-vdd/(2*v_slope)), about 4e-28 S at 1.08 V. With g_off it leaks
    // 0.1 pA into C_H for a volt across, against the 100 pA that the 1 mV drift budget allows.
    parameter real g_on = 1e-4 from (0:inf);
    parameter real g_off = 1e-13 from (0:inf);
    parameter real v_slope = 10e-3 from (0:inf);
    parameter real c_h = 20e-12 from (0:inf);

    // CORRECTION
    parameter real gm = 92e-6 from (0:inf);
    parameter real i_max = 18e-6 from (0:inf);      // range
    parameter real n_gm = 5 from [1:inf);           // sharpness of the range limit

    real vid, vpair, vod, g_sw, u_gm, i_corr;
    real on, v_int, v_rail;

    analog begin
        // op-amp: the input pair's tanh, a step in gain, two poles and a zero, then the output stage's saturation
        vid = V(inn, inp);
        vpair = v_lin * tanh(vid / v_lin);
        I(x0, vss) <+ V(x0, vss) - vpair - ddt(vpair / (`M_TWO_PI * f_z)) + ddt(V(x0, vss) / (`M_TWO_PI * f_q));
        I(x1, vss) <+ V(x1, vss) - a0 * V(x0, vss) + ddt(V(x1, vss) / (`M_TWO_PI * f_p));
        I(x2, vss) <+ V(x2, vss) - V(x1, vss) + ddt(V(x1, vss) / (`M_TWO_PI * f_r))
            + ddt(V(x2, vss) / (`M_TWO_PI * f_p2));
        vod = v_sat * tanh(V(x2, vss) / v_sat);
        V(outp, vss) <+ vcm + 0.5 * vod;
        V(outn, vss) <+ vcm - 0.5 * vod;
        I(inn, inp) <+ ddt(c_in * V(inn, inp));

        // feedback network
        I(outp, inp) <+ V(outp, inp) / r_f + ddt(c_f * V(outp, inp));
        I(outn, inn) <+ V(outn, inn) / r_f + ddt(c_f * V(outn, inn));

        // integrator: R_int into the summing nodes, C_H from there to the held gates
        I(outp, sumn) <+ V(outp, sumn) * c_h / tau_int;
        I(outn, sump) <+ V(outn, sump) * c_h / tau_int;
        I(sumn, hp) <+ ddt(c_h * V(sumn, hp));
        I(sump, hn) <+ ddt(c_h * V(sump, hn));

        // op-amp on only with int_en high and int_rst low; otherwise its inputs and outputs sit at vcm
        on = 0.5 * (1 + tanh((V(int_en, vss) - 0.5 * V(vdd, vss)) / (2 * v_slope)))
            * 0.5 * (1 - tanh((V(int_rst, vss) - 0.5 * V(vdd, vss)) / (2 * v_slope)));
        I(sump, vss) <+ (1 - on) * g_tie * (V(sump, vss) - vcm);
        I(sumn, vss) <+ (1 - on) * g_tie * (V(sumn, vss) - vcm);

        // The output is clipped at the nearer rail, so that a loop of the wrong sign settles instead of running
        // away.
        v_rail = 2 * min(vcm, V(vdd, vss) - vcm);
        v_int = on * v_rail * tanh(a_int * V(sump, sumn) / v_rail);
        V(intp, vss) <+ vcm + 0.5 * v_int;
        V(intn, vss) <+ vcm - 0.5 * v_int;

        // sample switch
        g_sw = g_off + g_on * 0.5 * (1 + tanh((V(loop, vss) - 0.5 * V(vdd, vss)) / (2 * v_slope)));
        I(intp, hp) <+ g_sw * V(intp, hp);
        I(intn, hn) <+ g_sw * V(intn, hn);

        // transconductor: a positive v(hp, hn) drives current into inn and out of inp
        u_gm = gm * V(hp, hn) / i_max;
        i_corr = i_max * u_gm / pow(1 + pow(abs(u_gm), n_gm), 1 / n_gm);
        I(inp, inn) <+ i_corr;

        I(ibias, vss) <+ V(ibias, vss) / r_bias;
    end
endmodule

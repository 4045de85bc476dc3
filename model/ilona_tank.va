// The tank as the core sees it: a limiting negative conductance beside the fixed capacitance.
`include "disciplines.vams"

module ilona_tank(p, n);
    inout p, n;
    electrical p, n;

    parameter real g_neg = 20m from (0:inf);    // small-signal negative conductance, S
    parameter real i_lim = 3m from (0:inf);     // current at which the core limits, A
    parameter real c_fixed = 1.3p from [0:inf); // core, array at code 0, buffers and wiring, F

    analog begin
        I(p, n) <+ -i_lim * tanh(g_neg * V(p, n) / i_lim);
        I(p, n) <+ c_fixed * ddt(V(p, n));
    end
endmodule

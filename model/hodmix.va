// Hodmix behavioural model: polynomial transconductor on each side, tanh
// commutation, single-pole IF load. Coefficients come from make model.

`include "disciplines.vams"
`include "constants.vams"

module hodmix_model(rfp, rfn, lop, lon, ifp, ifn, vss);
    inout rfp, rfn, lop, lon, ifp, ifn, vss;
    electrical rfp, rfn, lop, lon, ifp, ifn, vss;

    // RF input of each pin
    parameter real r_in = 50 from (0:inf);
    parameter real c_in = 0 from [0:inf);

    // transconductor of one side, current into the IF
    // The imaginary parts act on the quadrature of the pin voltage at f0.
    parameter real f0 = 2.44e9 from (0:inf);
    parameter real g1_re = 0;
    parameter real g1_im = 0;
    parameter real g2 = 0;
    parameter real g3_re = 0;
    parameter real g3_im = 0;

    // LO commutation
    parameter real v_edge = 0.1 from (0:inf);

    // IF load of each output
    parameter real r_if = 500 from (0:inf);
    parameter real c_if = 0 from [0:inf);
    parameter real i_if = 0;

    real v_p, v_n, q_p, q_n, i_p, i_n, s;

    analog begin
        // input
        I(rfp, vss) <+ V(rfp, vss) / r_in + c_in * ddt(V(rfp, vss));
        I(rfn, vss) <+ V(rfn, vss) / r_in + c_in * ddt(V(rfn, vss));

        // i = i_if + g1 v + g2 v^2 + g3 v^3 with complex g1 and g3
        // v^2 q carries a third of the IM3 of v^3, so it is weighted by 3.
        v_p = V(rfp, vss);
        v_n = V(rfn, vss);
        q_p = ddt(v_p) / (`M_TWO_PI * f0);
        q_n = ddt(v_n) / (`M_TWO_PI * f0);
        i_p = i_if + g1_re * v_p + g1_im * q_p + g2 * v_p * v_p
            + g3_re * v_p * v_p * v_p + 3 * g3_im * v_p * v_p * q_p;
        i_n = i_if + g1_re * v_n + g1_im * q_n + g2 * v_n * v_n
            + g3_re * v_n * v_n * v_n + 3 * g3_im * v_n * v_n * q_n;

        // commutation, lop low steers side p to ifp
        s = tanh(V(lop, lon) / v_edge);
        I(vss, ifp) <+ 0.5 * (1 - s) * i_p + 0.5 * (1 + s) * i_n;
        I(vss, ifn) <+ 0.5 * (1 + s) * i_p + 0.5 * (1 - s) * i_n;

        // IF load
        I(ifp, vss) <+ V(ifp, vss) / r_if + c_if * ddt(V(ifp, vss));
        I(ifn, vss) <+ V(ifn, vss) / r_if + c_if * ddt(V(ifn, vss));
    end
endmodule

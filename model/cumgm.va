// cumgm: behavioural model of the bridge readout channel
//
// The channel is the preamp followed by the third-order Gm-C lowpass whose
// three Gilbert cells add the boost zeros:
//
//   p  = a_pre * L(vin, vl_pre) / (1 + s/w_pre)                 preamp
//   s*t1*v1 = L(p) - L(v2) - L(v1) - l1*v1                        biquad, node V1
//   s*t2*v2 = L(v1) - l2*v2                                       biquad, node V2
//   s*t3*v3 = L(v2) - L(v3) - l3*v3 + k*G(v1) - k*G(p - v2)      real pole, node V3
//
// with L(x) = vl_gm*tanh(x/vl_gm) for the gmcells and G(x) = vl_gil*tanh(x/vl_gil)
// for the Gilbert cells. Every node current is divided by the gmcell Gm, so
// t = C/Gm is each node's time constant and l = g/Gm its stray conductance.
// The last line gives V3 = (V2 - k*(p - V1 - V2))/(1 + l3 + s*t3), so the
// highpass p - V1 - V2 reaches the output through k, which follows the boost
// law k(code) = k_sat*u/(1 + u^k_n)^(1/k_n) with u = code/c_sat: the DAC moves
// the steering linearly with the code until the steering is complete. The
// Gilbert cells' output conductance moves with the steering,
// l3 = l3_0 + (l3_15 - l3_0)*k/k(15).
//
// Node voltages are the differential ones; the outputs sit at vcm +- v3/2.
// Noise: the preamp's input-referred density en_pre, and the filter's,
// referred to its input, en_flt, both white.

`include "constants.vams"
`include "disciplines.vams"

module cumgm(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical p, v1, v2, v3;

    // preamp: DC gain, pole, input range and input noise
    parameter real a_pre = 4.0 from (0:inf);
    parameter real f_pre = 40e6 from (0:inf);
    parameter real vl_pre = 0.2 from (0:inf);
    parameter real en_pre = 8e-9 from [0:inf);

    // filter nodes: time constants C/Gm in each range, and stray conductances g/Gm
    parameter integer narrow = 0 from [0:1];
    parameter real t1_wide = 16e-9 from (0:inf);
    parameter real t2_wide = 16e-9 from (0:inf);
    parameter real t3_wide = 16e-9 from (0:inf);
    parameter real t1_narrow = 64e-9 from (0:inf);
    parameter real t2_narrow = 64e-9 from (0:inf);
    parameter real t3_narrow = 64e-9 from (0:inf);
    parameter real l1 = 0.0;
    parameter real l2 = 0.0;
    parameter real l3_0 = 0.0;
    parameter real l3_15 = 0.0;

    // transconductor input ranges and the filter's input-referred noise
    parameter real vl_gm = 0.3 from (0:inf);
    parameter real vl_gil = 0.3 from (0:inf);
    parameter real en_flt = 8e-9 from [0:inf);

    // boost law
    parameter integer boost = 0 from [0:15];
    parameter real k_sat = 3.6 from [0:inf);
    parameter real c_sat = 8.0 from (0:inf);
    parameter real k_n = 8.0 from (0:inf);

    // output common mode
    parameter real vcm = 1.3;

    real vin, u, k, k15, l3, t1, t2, t3;

    analog function real lim;
        input x, vl;
        real x, vl;
        begin
            lim = vl * tanh(x / vl);
        end
    endfunction

    analog begin
        // boost law and the range's time constants
        u = boost / c_sat;
        k = k_sat * u / pow(1.0 + pow(u, k_n), 1.0 / k_n);
        u = 15.0 / c_sat;
        k15 = k_sat * u / pow(1.0 + pow(u, k_n), 1.0 / k_n);
        l3 = l3_0 + (l3_15 - l3_0) * k / max(k15, 1e-12);
        t1 = (narrow == 1) ? t1_narrow : t1_wide;
        t2 = (narrow == 1) ? t2_narrow : t2_wide;
        t3 = (narrow == 1) ? t3_narrow : t3_wide;

        // preamp: a unit conductance and a pole, fed by the limited input
        vin = V(inp, inn);
        I(p) <+ V(p) - a_pre * lim(vin, vl_pre);
        I(p) <+ ddt(V(p)) / (2 * `M_PI * f_pre);
        I(p) <+ white_noise(pow(a_pre * en_pre, 2), "preamp");

        // biquad
        I(v1) <+ t1 * ddt(V(v1)) + l1 * V(v1) + lim(V(v1), vl_gm)
                 - lim(V(p), vl_gm) + lim(V(v2), vl_gm);
        I(v1) <+ white_noise(pow(en_flt, 2), "filter");
        I(v2) <+ t2 * ddt(V(v2)) + l2 * V(v2) - lim(V(v1), vl_gm);

        // real pole with the Gilbert cells' highpass
        I(v3) <+ t3 * ddt(V(v3)) + l3 * V(v3) + lim(V(v3), vl_gm) - lim(V(v2), vl_gm)
                 - k * lim(V(v1), vl_gil) + k * lim(V(p) - V(v2), vl_gil);

        // outputs around the common mode
        V(outp) <+ vcm + V(v3) / 2;
        V(outn) <+ vcm - V(v3) / 2;
    end
endmodule

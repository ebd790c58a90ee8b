// Behavioural model of the Slarim mixer, its IF offset, trim DAC and comparator.
`include "disciplines.vams"
`include "constants.vams"

module slarim(vcc, gnd, vdd_logic, rfp, rfn, lo_ip, lo_in, lo_qp, lo_qn, ifp, ifn,
              clk, c5, c4, c3, c2, c1, c0, busy, cmp);
    inout vcc, gnd, vdd_logic, rfp, rfn, lo_ip, lo_in, lo_qp, lo_qn, ifp, ifn;
    inout clk, c5, c4, c3, c2, c1, c0, busy, cmp;
    electrical vcc, gnd, vdd_logic, rfp, rfn, lo_ip, lo_in, lo_qp, lo_qn, ifp, ifn;
    electrical clk, c5, c4, c3, c2, c1, c0, busy, cmp;
    electrical between, between_rate, lag, lag_rate, load, decision;

    // PORTS
    // The RF and LO ports are resistive at their source impedance, so every gain below is taken
    // from the source's available voltage, as the conversion gain is.
    parameter real r_rf = 50 from (0:inf);           // each RF input
    parameter real r_lo = 50 from (0:inf);           // each LO input
    parameter real r_if = 10 from (0:inf);           // each IF output
    parameter real v_if_cm = 2.0;                    // IF output common mode
    parameter real i_supply = 15m from [0:inf);

    // RF PATH
    parameter real a_match = 2.6 from (0:inf);       // base voltage over available voltage at 122.5 GHz
    parameter real gm_rf = 8m from (0:inf);          // RF pair at 122.5 GHz, into the Q row
    parameter real i_rf_max = 2m from (0:inf);       // RF pair current limit
    parameter real f_x = 200G from (0:inf);          // nodes between the two rows, corner
    parameter real q_x = 0.6 from (0:inf);           // quality
    parameter real t_x = 1p from (0:inf);            // and delay

    // LO PATH AND SWITCHING
    parameter real a_lo_i = 0.7 from (0:inf);        // quad base voltage over available voltage at 61 GHz
    parameter real a_lo_q = 0.7 from (0:inf);
    parameter real v_steer_i = 60m from (0:inf);     // tanh scale of the current each quad steers
    parameter real v_steer_q = 60m from (0:inf);

    // LOAD AND BUFFER
    parameter real r_load = 180 from (0:inf);        // differential
    parameter real c_load = 0.15p from [0:inf);      // differential
    parameter real a_buf = 3 from (0:inf);           // open-circuit gain

    // OFFSET
    parameter real v_offset = 0;                     // LO off
    parameter real v_offset_lo = 0;                  // LO self-mixing part at the reference drive
    parameter real v_lo_ref = 0.2 from (0:inf);      // quad base amplitude of the reference drive

    // TRIM DAC
    // The DAC steps by dac_lsb a code above the reset code and reaches dac_reach at code 0.
    parameter real dac_lsb = 3.6m;
    parameter real dac_reach = 115m;

    // COMPARATOR
    // It decides while clk and busy are high and holds its decision otherwise, as the SR latch
    // after the StrongARM does. The decision settles with one time constant.
    parameter real cmp_offset = 0;
    parameter real cmp_delay = 0.2n from (0:inf);   // clock edge to half swing

    localparam real r_scale = 1k;                    // current between the rows held as a voltage
    localparam real c_state = 1f;
    localparam real g_leak = 1p;
    localparam real v_resolve = 10u;                 // comparator resolution

    analog function real level;
        input v, threshold;
        real v, threshold;
        level = 0.5 * (1 + tanh((v - threshold) / 20m));   // 20 mV transition
    endfunction

    real v_base, i_rf, v_i, v_q, threshold, code, v_trim, v_signal, enable, target;

    analog begin
        // RF INPUT AND PAIR
        I(rfp, gnd) <+ V(rfp, gnd) / r_rf;
        I(rfn, gnd) <+ V(rfn, gnd) / r_rf;
        v_base = a_match * V(rfp, rfn);
        i_rf = i_rf_max * tanh(gm_rf * v_base / i_rf_max);

        // SWITCHING ROWS
        // Each row multiplies the current by the tanh of its LO, so the product of the two rows carries
        // twice the LO. The RF collectors carry the RF alone, so their loss is a part of gm_rf. The
        // nodes between the rows carry the RF moved by the LO, 61.5 and 183.5 GHz, so they keep a
        // second-order low-pass and a delay, the transit of both rows. The delay shifts the two
        // sidebands against the upper row's LO by different phases. It is a second-order all-pass,
        // because OpenVAF has no absdelay.
        I(lo_ip, gnd) <+ V(lo_ip, gnd) / r_lo;
        I(lo_in, gnd) <+ V(lo_in, gnd) / r_lo;
        I(lo_qp, gnd) <+ V(lo_qp, gnd) / r_lo;
        I(lo_qn, gnd) <+ V(lo_qn, gnd) / r_lo;
        v_i = a_lo_i * V(lo_ip, lo_in);
        v_q = a_lo_q * V(lo_qp, lo_qn);
        I(between_rate, gnd) <+ (V(between_rate, gnd) - ddt(V(between, gnd)) / (`M_TWO_PI * f_x)) / r_scale;
        I(between, gnd) <+ (V(between, gnd) + V(between_rate, gnd) / q_x + ddt(V(between_rate, gnd)) / (`M_TWO_PI * f_x)) / r_scale
                         - tanh(v_q / v_steer_q) * i_rf;
        I(lag, gnd) <+ (V(lag_rate, gnd) - t_x * ddt(V(lag, gnd))) / r_scale;
        I(lag_rate, gnd) <+ (V(lag, gnd) + V(lag_rate, gnd) / 2 + t_x / 12 * ddt(V(lag_rate, gnd)) - V(between, gnd)) / r_scale;

        // LOAD
        I(load, gnd) <+ V(load, gnd) / r_load + c_load * ddt(V(load, gnd))
                      - tanh(v_i / v_steer_i) * (V(between, gnd) - V(lag_rate, gnd)) / r_scale;

        // TRIM CODE
        threshold = V(vdd_logic, gnd) / 2;
        code = 32 * level(V(c5, gnd), threshold) + 16 * level(V(c4, gnd), threshold)
             + 8 * level(V(c3, gnd), threshold) + 4 * level(V(c2, gnd), threshold)
             + 2 * level(V(c1, gnd), threshold) + level(V(c0, gnd), threshold);
        if (code < 32)
            v_trim = dac_reach * (32 - code) / 32;
        else
            v_trim = -dac_lsb * (code - 32);

        // BUFFER AND OFFSET
        // With the two rows in quadrature the sum of squares is steady, so the self-mixing part is a
        // DC term.
        v_signal = a_buf * V(load, gnd) + v_offset + v_trim
                 + v_offset_lo * (v_i * v_i + v_q * v_q) / (v_lo_ref * v_lo_ref);
        I(ifp, gnd) <+ (V(ifp, gnd) - v_if_cm - v_signal / 2) / r_if;
        I(ifn, gnd) <+ (V(ifn, gnd) - v_if_cm + v_signal / 2) / r_if;
        I(vcc, gnd) <+ i_supply;

        // COMPARATOR
        enable = level(V(clk, gnd), threshold) * level(V(busy, gnd), threshold);
        target = 0.5 * (1 + tanh((V(ifp, ifn) - cmp_offset) / v_resolve));
        I(decision, gnd) <+ c_state * ddt(V(decision, gnd))
                          + c_state * enable * ln(2) / cmp_delay * (V(decision, gnd) - target)
                          + g_leak * V(decision, gnd);
        I(cmp, gnd) <+ (V(cmp, gnd) - V(vdd_logic, gnd) * V(decision, gnd)) / 100;
    end
endmodule

// ============================================================================
// ocola_model.va   Behavioural model of the OCOLA amplifier
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

// Signal levels are differential volts. Every parameter is fitted by the
// model bench from block runs at one corner and one peaking code.

module ocola_model(inp, inn, outp, outn, comp, offset, comp_offset, dac, short, residual);
    inout inp, inn;
    output outp, outn, comp, residual;
    input offset, comp_offset, dac, short;
    electrical inp, inn, outp, outn, comp, offset, comp_offset, dac, short, residual;

    // internal states
    electrical cm, sp, sn, gate, w1, v1, p1, w2, v2, p2, w3, v3, p3, w4, v4, p4;

    // termination and input switches
    parameter real rterm = 50       from (0:inf);
    parameter real rpin  = 50       from (0:inf);
    parameter real cdirect = 100e-15 from (0:inf);
    parameter real cpin  = 100e-15  from (0:inf);
    parameter real fgate = 20e9     from (0:inf);
    parameter real vcm   = 1.0;

    // stage gain, limiting level, load pole pair and peaking zero
    parameter real a1  = 3   from (0:inf);
    parameter real a2  = 3   from (0:inf);
    parameter real a3  = 3   from (0:inf);
    parameter real a4  = 3   from (0:inf);
    parameter real vl1 = 0.3 from (0:inf);
    parameter real vl2 = 0.3 from (0:inf);
    parameter real vl3 = 0.3 from (0:inf);
    parameter real vl4 = 0.3 from (0:inf);
    parameter real f01 = 3e9 from (0:inf);
    parameter real f02 = 3e9 from (0:inf);
    parameter real f03 = 3e9 from (0:inf);
    parameter real f04 = 3e9 from (0:inf);
    parameter real q1  = 0.7 from (0:inf);
    parameter real q2  = 0.7 from (0:inf);
    parameter real q3  = 0.7 from (0:inf);
    parameter real q4  = 0.7 from (0:inf);
    parameter real fz1 = 5e9 from (0:inf);
    parameter real fz2 = 5e9 from (0:inf);
    parameter real fz3 = 5e9 from (0:inf);
    parameter real fz4 = 5e9 from (0:inf);
    parameter real fp1 = 9e9 from (0:inf);
    parameter real fp2 = 9e9 from (0:inf);
    parameter real fp3 = 9e9 from (0:inf);
    parameter real fp4 = 9e9 from (0:inf);

    // logic levels, comparator resolution, output common mode
    parameter real vdd   = 1.8;
    parameter real vedge = 0.02     from (0:inf);
    parameter real vres  = 1e-4     from (0:inf);
    parameter real vocm  = 1.3;

    real open, vin, u1, u2, u3, u4, x1, x2, x3, x4;

    analog function real level;
        input v, vdd, vedge;
        real v, vdd, vedge;
        level = 0.5 * (1 + tanh((v - vdd / 2) / vedge));
    endfunction

    analog begin

        // termination and pin capacitance to vcm, and the capacitance behind
        // the switch resistance
        V(cm) <+ vcm;
        I(inp, cm) <+ V(inp, cm) / rterm + cdirect * ddt(V(inp, cm));
        I(inn, cm) <+ V(inn, cm) / rterm + cdirect * ddt(V(inn, cm));
        I(inp, sp) <+ V(inp, sp) / rpin;
        I(inn, sn) <+ V(inn, sn) / rpin;
        I(sp, cm)  <+ cpin * ddt(V(sp, cm));
        I(sn, cm)  <+ cpin * ddt(V(sn, cm));

        // series switches open while short is high, gates to vcm
        open = level(V(short), vdd, vedge);
        I(gate) <+ V(gate) - (1 - open) * V(inp, inn) + ddt(V(gate)) / (`M_TWO_PI * fgate);
        vin = V(gate) + V(offset);

        // stage k: u = vl tanh(a x / vl), then the load's pole pair and zero.
        // The trim DAC's level at stage 1's output comes in at dac.
        // w + v / q + ddt(v) / w0 = u,  v = ddt(w) / w0,  y = w + v w0 / wz,
        // and the next node's pole,  x + ddt(x) / wp = y
        u1 = vl1 * tanh(a1 * vin / vl1) + V(dac);
        I(v1) <+ V(v1) - ddt(V(w1)) / (`M_TWO_PI * f01);
        I(w1) <+ V(w1) + V(v1) / q1 + ddt(V(v1)) / (`M_TWO_PI * f01) - u1;
        I(p1) <+ V(p1) + ddt(V(p1)) / (`M_TWO_PI * fp1) - V(w1) - V(v1) * f01 / fz1;
        x1 = V(p1);

        u2 = vl2 * tanh(a2 * x1 / vl2);
        I(v2) <+ V(v2) - ddt(V(w2)) / (`M_TWO_PI * f02);
        I(w2) <+ V(w2) + V(v2) / q2 + ddt(V(v2)) / (`M_TWO_PI * f02) - u2;
        I(p2) <+ V(p2) + ddt(V(p2)) / (`M_TWO_PI * fp2) - V(w2) - V(v2) * f02 / fz2;
        x2 = V(p2);

        u3 = vl3 * tanh(a3 * x2 / vl3);
        I(v3) <+ V(v3) - ddt(V(w3)) / (`M_TWO_PI * f03);
        I(w3) <+ V(w3) + V(v3) / q3 + ddt(V(v3)) / (`M_TWO_PI * f03) - u3;
        I(p3) <+ V(p3) + ddt(V(p3)) / (`M_TWO_PI * fp3) - V(w3) - V(v3) * f03 / fz3;
        x3 = V(p3);

        u4 = vl4 * tanh(a4 * x3 / vl4);
        I(v4) <+ V(v4) - ddt(V(w4)) / (`M_TWO_PI * f04);
        I(w4) <+ V(w4) + V(v4) / q4 + ddt(V(v4)) / (`M_TWO_PI * f04) - u4;
        I(p4) <+ V(p4) + ddt(V(p4)) / (`M_TWO_PI * fp4) - V(w4) - V(v4) * f04 / fz4;
        x4 = V(p4);

        V(outp) <+ vocm + x4 / 2;
        V(outn) <+ vocm - x4 / 2;

        // comparator with its own offset, sampled outside the model
        V(comp) <+ vdd * 0.5 * (1 + tanh((x4 + V(comp_offset)) / vres));

        // input-referred state of stage 1, for the residual offset
        V(residual) <+ vin + V(dac) / a1;
    end

endmodule

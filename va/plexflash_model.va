`include "constants.vams"
`include "disciplines.vams"

// SLICE EQUATIONS
// Code from the seven trim levels, threshold at vc, comparator state u (overdrive over the clamp
// scale), trigger state q (0 to 1) and its delayed copy p, which holds q for a while after it moves.
`define SLICE(t, q, p, u, b0, b1, b2, b3, b4, b5, b6, centre, slope, curve) \
    code = level(V(b0, vss), half, control_width) + 2 * level(V(b1, vss), half, control_width) \
        + 4 * level(V(b2, vss), half, control_width) + 8 * level(V(b3, vss), half, control_width) \
        + 16 * level(V(b4, vss), half, control_width) + 32 * level(V(b5, vss), half, control_width) \
        + 64 * level(V(b6, vss), half, control_width); \
    threshold = centre + slope * (code - 64) + curve * (code - 64) * (code - 64); \
    overdrive = vc - threshold + hysteresis * (V(q) - 0.5); \
    I(u) <+ V(u) + V(u) * V(u) * V(u) - overdrive / clamp; \
    I(u) <+ ddt(tau_comparator * V(u)); \
    held = level((V(q) - V(p)) * (V(q) - V(p)), 0.25, 0.02); \
    target = held * level(V(q), 0.5, 0.05) + (1 - held) * level(V(u), 0, 0.05); \
    I(q) <+ V(q) - target; \
    I(q) <+ ddt(tau_trigger * V(q)); \
    I(p) <+ V(p) - V(q); \
    I(p) <+ ddt(tau_hold * V(p)); \
    I(t, vss) <+ (V(t, vss) - V(q) * V(vdd, vss)) / r_out;

module plexflash_model(vin, vrefl, vrefh, t0, t1, t2, t3, t4, t5, t6, cal,
    sel0, sel1, sel2, sel3, sel4, sel5, sel6,
    trim_0_0, trim_0_1, trim_0_2, trim_0_3, trim_0_4, trim_0_5, trim_0_6,
    trim_1_0, trim_1_1, trim_1_2, trim_1_3, trim_1_4, trim_1_5, trim_1_6,
    trim_2_0, trim_2_1, trim_2_2, trim_2_3, trim_2_4, trim_2_5, trim_2_6,
    trim_3_0, trim_3_1, trim_3_2, trim_3_3, trim_3_4, trim_3_5, trim_3_6,
    trim_4_0, trim_4_1, trim_4_2, trim_4_3, trim_4_4, trim_4_5, trim_4_6,
    trim_5_0, trim_5_1, trim_5_2, trim_5_3, trim_5_4, trim_5_5, trim_5_6,
    trim_6_0, trim_6_1, trim_6_2, trim_6_3, trim_6_4, trim_6_5, trim_6_6, vdd, vss);

inout vin, vrefl, vrefh, t0, t1, t2, t3, t4, t5, t6, cal;
inout sel0, sel1, sel2, sel3, sel4, sel5, sel6;
inout trim_0_0, trim_0_1, trim_0_2, trim_0_3, trim_0_4, trim_0_5, trim_0_6;
inout trim_1_0, trim_1_1, trim_1_2, trim_1_3, trim_1_4, trim_1_5, trim_1_6;
inout trim_2_0, trim_2_1, trim_2_2, trim_2_3, trim_2_4, trim_2_5, trim_2_6;
inout trim_3_0, trim_3_1, trim_3_2, trim_3_3, trim_3_4, trim_3_5, trim_3_6;
inout trim_4_0, trim_4_1, trim_4_2, trim_4_3, trim_4_4, trim_4_5, trim_4_6;
inout trim_5_0, trim_5_1, trim_5_2, trim_5_3, trim_5_4, trim_5_5, trim_5_6;
inout trim_6_0, trim_6_1, trim_6_2, trim_6_3, trim_6_4, trim_6_5, trim_6_6;
inout vdd, vss;

electrical vin, vrefl, vrefh, t0, t1, t2, t3, t4, t5, t6, cal;
electrical sel0, sel1, sel2, sel3, sel4, sel5, sel6;
electrical trim_0_0, trim_0_1, trim_0_2, trim_0_3, trim_0_4, trim_0_5, trim_0_6;
electrical trim_1_0, trim_1_1, trim_1_2, trim_1_3, trim_1_4, trim_1_5, trim_1_6;
electrical trim_2_0, trim_2_1, trim_2_2, trim_2_3, trim_2_4, trim_2_5, trim_2_6;
electrical trim_3_0, trim_3_1, trim_3_2, trim_3_3, trim_3_4, trim_3_5, trim_3_6;
electrical trim_4_0, trim_4_1, trim_4_2, trim_4_3, trim_4_4, trim_4_5, trim_4_6;
electrical trim_5_0, trim_5_1, trim_5_2, trim_5_3, trim_5_4, trim_5_5, trim_5_6;
electrical trim_6_0, trim_6_1, trim_6_2, trim_6_3, trim_6_4, trim_6_5, trim_6_6;
electrical vdd, vss;
electrical u0, u1, u2, u3, u4, u5, u6;
electrical q0, q1, q2, q3, q4, q5, q6;
electrical p0, p1, p2, p3, p4, p5, p6;

// CONTROL INPUTS
parameter real control_width = 0.02 from (0:inf);     // tanh width of cal, sel and trim levels (V)

// REFERENCE STRING
parameter real fraction0 = 0.125;
parameter real fraction1 = 0.25;
parameter real fraction2 = 0.375;
parameter real fraction3 = 0.5;
parameter real fraction4 = 0.625;
parameter real fraction5 = 0.75;
parameter real fraction6 = 0.875;
parameter real r_string = 2000 from (0:inf);

// ATTENUATOR
parameter real gain = 0.25;
parameter real share = 0.295;
parameter real offset = 0;
parameter real r_in = 30e3 from (0:inf);
parameter real open_share = 0.393;                     // node a over VDD with VIN open

// COMPARATORS
parameter real centre0 = 0.4515;
parameter real centre1 = 0.4665;
parameter real centre2 = 0.4815;
parameter real centre3 = 0.4965;
parameter real centre4 = 0.5115;
parameter real centre5 = 0.5265;
parameter real centre6 = 0.5415;
parameter real slope0 = -1.5e-3;
parameter real slope1 = -1.5e-3;
parameter real slope2 = -1.5e-3;
parameter real slope3 = -1.5e-3;
parameter real slope4 = -1.5e-3;
parameter real slope5 = -1.5e-3;
parameter real slope6 = -1.5e-3;
parameter real curve0 = 0;
parameter real curve1 = 0;
parameter real curve2 = 0;
parameter real curve3 = 0;
parameter real curve4 = 0;
parameter real curve5 = 0;
parameter real curve6 = 0;

// DYNAMICS
parameter real hysteresis = 0.3e-3 from [0:inf);       // static, at vc (V)
parameter real tau_comparator = 25e-9 from (0:inf);
parameter real clamp = 0.16e-3 from (0:inf);           // overdrive where the comparator's output starts to limit (V)
parameter real tau_trigger = 3e-9 from (0:inf);
parameter real tau_hold = 50e-9 from (0:inf);
parameter real r_out = 1e3 from (0:inf);

real half, calibrating, selected, a, vc;
real code, threshold, overdrive, held, target;

analog function real level;
    input x, middle, width;
    real x, middle, width;
    level = 0.5 * (1 + tanh((x - middle) / width));
endfunction

analog begin
    half = V(vdd, vss) / 2;

    // MUX AND STRING
    calibrating = level(V(cal, vss), half, control_width);
    selected = level(V(sel0, vss), half, control_width) + level(V(sel1, vss), half, control_width)
        + level(V(sel2, vss), half, control_width) + level(V(sel3, vss), half, control_width)
        + level(V(sel4, vss), half, control_width) + level(V(sel5, vss), half, control_width)
        + level(V(sel6, vss), half, control_width);
    a = (1 - calibrating) * V(vin, vss) + calibrating * (V(vrefl, vss)
        + V(vrefh, vrefl) * (fraction0 * level(V(sel0, vss), half, control_width)
        + fraction1 * level(V(sel1, vss), half, control_width)
        + fraction2 * level(V(sel2, vss), half, control_width)
        + fraction3 * level(V(sel3, vss), half, control_width)
        + fraction4 * level(V(sel4, vss), half, control_width)
        + fraction5 * level(V(sel5, vss), half, control_width)
        + fraction6 * level(V(sel6, vss), half, control_width))
        + (1 - selected) * (open_share * V(vdd, vss) - V(vrefl, vss)));
    I(vrefh, vrefl) <+ calibrating * V(vrefh, vrefl) / r_string;

    // ATTENUATOR
    vc = gain * a + share * V(vdd, vss) + offset;
    I(vin, vss) <+ (1 - calibrating) * (V(vin, vss) - open_share * V(vdd, vss)) / r_in;

    // SLICES
    `SLICE(t0, q0, p0, u0, trim_0_0, trim_0_1, trim_0_2, trim_0_3, trim_0_4, trim_0_5, trim_0_6,
        centre0, slope0, curve0)
    `SLICE(t1, q1, p1, u1, trim_1_0, trim_1_1, trim_1_2, trim_1_3, trim_1_4, trim_1_5, trim_1_6,
        centre1, slope1, curve1)
    `SLICE(t2, q2, p2, u2, trim_2_0, trim_2_1, trim_2_2, trim_2_3, trim_2_4, trim_2_5, trim_2_6,
        centre2, slope2, curve2)
    `SLICE(t3, q3, p3, u3, trim_3_0, trim_3_1, trim_3_2, trim_3_3, trim_3_4, trim_3_5, trim_3_6,
        centre3, slope3, curve3)
    `SLICE(t4, q4, p4, u4, trim_4_0, trim_4_1, trim_4_2, trim_4_3, trim_4_4, trim_4_5, trim_4_6,
        centre4, slope4, curve4)
    `SLICE(t5, q5, p5, u5, trim_5_0, trim_5_1, trim_5_2, trim_5_3, trim_5_4, trim_5_5, trim_5_6,
        centre5, slope5, curve5)
    `SLICE(t6, q6, p6, u6, trim_6_0, trim_6_1, trim_6_2, trim_6_3, trim_6_4, trim_6_5, trim_6_6,
        centre6, slope6, curve6)
end
endmodule

`include "constants.vams"
`include "disciplines.vams"

module kolstep_model(vddio, vss, iout, b6, b5, b4, b3, b2, b1, b0, t4, t3, t2, t1, t0, half, wr_en);
    inout vddio, vss, iout;
    input b6, b5, b4, b3, b2, b1, b0, t4, t3, t2, t1, t0, half, wr_en;
    electrical vddio, vss, iout, b6, b5, b4, b3, b2, b1, b0, t4, t3, t2, t1, t0, half, wr_en;

    // the settled current is held on an internal node in mA, so that the node
    // tolerance of 1 uV stands for 1 nA
    electrical level;

    // the clamp's drive, 0 with wr_en high and 1 with wr_en low
    electrical drive;

    parameter real iref = 10e-6 from (0:inf);
    parameter real ir_gain = 1.018 from (0:inf);
    parameter real k0 = 0.85 from (0:inf);
    parameter real kstep = 0.01065 from [0:inf);
    parameter real khalf = 0.5 from [0:inf);
    parameter real w6 = 1.0 from [0:inf);
    parameter real w5 = 0.5 from [0:inf);
    parameter real w4 = 0.25 from [0:inf);
    parameter real w3 = 0.125 from [0:inf);
    parameter real w2 = 0.0625 from [0:inf);
    parameter real w1 = 0.03125 from [0:inf);
    parameter real w0 = 0.015625 from [0:inf);
    parameter real gain = 20.0 from (0:inf);
    parameter real rout = 6.5e6 from (0:inf);
    parameter real irout = 400e-6 from (0:inf);
    parameter real vfit = 0.9;
    parameter real vknee = 0.58 from (0:inf);
    parameter real izero = 0.0;
    parameter real tau_rise = 84e-9 from (0:inf);
    parameter real tau_fall = 108e-9 from (0:inf);
    parameter real gclamp = 0.08 from [0:inf);
    parameter real tau_on = 1e-9 from (0:inf);
    parameter real tau_off = 1e-9 from (0:inf);
    parameter real qkick = 0.0;
    parameter real cpin = 0.0 from [0:inf);
    parameter real vlogic = 0.9;
    parameter real vwidth = 20e-3 from (0:inf);

    analog function real level_of;
        input v, threshold, width;
        real v, threshold, width;
        level_of = 0.5 * (1 + tanh(2 * (v - threshold) / width));
    endfunction

    analog function real softplus;
        input x, width;
        real x, width;
        softplus = width * ln(1 + exp(x / width));
    endfunction

    real bit6, bit5, bit4, bit3, bit2, bit1, bit0;
    real trim, on_half, k, weight, target, state, rising, tau, headroom, knee, slope;
    real clamped, closing, tau_drive, overdrive;

    analog begin
        // code and trim bits
        bit6 = level_of(V(b6, vss), vlogic, vwidth);
        bit5 = level_of(V(b5, vss), vlogic, vwidth);
        bit4 = level_of(V(b4, vss), vlogic, vwidth);
        bit3 = level_of(V(b3, vss), vlogic, vwidth);
        bit2 = level_of(V(b2, vss), vlogic, vwidth);
        bit1 = level_of(V(b1, vss), vlogic, vwidth);
        bit0 = level_of(V(b0, vss), vlogic, vwidth);
        trim = 16 * level_of(V(t4, vss), vlogic, vwidth) + 8 * level_of(V(t3, vss), vlogic, vwidth)
             + 4 * level_of(V(t2, vss), vlogic, vwidth) + 2 * level_of(V(t1, vss), vlogic, vwidth)
             + level_of(V(t0, vss), vlogic, vwidth);
        on_half = level_of(V(half, vss), vlogic, vwidth);

        // trim DAC and ladder
        k = k0 + kstep * trim + khalf * kstep * on_half;
        weight = w6 * bit6 + w5 * bit5 + w4 * bit4 + w3 * bit3 + w2 * bit2 + w1 * bit1 + w0 * bit0;
        target = izero + gain * ir_gain * iref * k * weight;

        // settling, rise and fall
        state = 1e-3 * V(level);
        // the time constant changes over a tenth of an LSB around the target
        rising = 0.5 * (1 + tanh((target - state) / 0.3e-6));
        tau = tau_fall + (tau_rise - tau_fall) * rising;
        I(level) <+ ddt(V(level));
        I(level) <+ (V(level) - 1e3 * target) / tau;

        // compliance knee and output resistance
        headroom = V(vddio, iout);
        knee = tanh(atanh(0.99) * headroom / vknee);
        slope = 1 + (vfit - V(iout, vss)) / (rout * irout);
        I(vddio, iout) <+ state * knee * slope;

        // clamp drive, with its own time constants to turn on and off
        clamped = 1 - level_of(V(wr_en, vss), vlogic, vwidth);
        closing = 0.5 * (1 + tanh((clamped - V(drive)) / 0.01));
        tau_drive = tau_off + (tau_on - tau_off) * closing;
        I(drive) <+ ddt(V(drive));
        I(drive) <+ (V(drive) - clamped) / tau_drive;

        // clamp conductance, setting in at half the drive; the offset makes it exactly
        // zero with wr_en high
        overdrive = softplus(2 * V(drive) - 1, 0.02) - softplus(-1, 0.02);
        I(iout, vss) <+ gclamp * overdrive * V(iout, vss);

        // net charge pulled out of iout as the clamp turns off
        I(iout, vss) <+ -qkick * (1 - closing) * ddt(V(drive));

        // pin capacitance
        I(iout, vss) <+ cpin * ddt(V(iout, vss));
    end
endmodule

module kolstep_cmp_model(vdd, vss, inp, inm, out);
    inout vdd, vss, out;
    input inp, inm;
    electrical vdd, vss, inp, inm, out;

    parameter real offset = 0.0;
    parameter real vgain = 2e3 from (0:inf);

    analog begin
        V(out, vss) <+ V(vdd, vss) * 0.5 * (1 + tanh(vgain * (V(inp, inm) - offset)));
    end
endmodule

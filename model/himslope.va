`include "constants.vams"
`include "disciplines.vams"

// linear segment of the follower curve between points a and b
`define SEGMENT(xa, va, xb, vb) else if (vx < xb) follow = va + (vb - va) * (vx - xa) / (xb - xa);

module himslope_model(en, range, vso, vddl, vdd, vss);
    inout en, range, vso, vddl, vdd, vss;
    electrical en, range, vso, vddl, vdd, vss;
    electrical x, hold, buffered;

    // charge current, ramp node and reset
    parameter real ich_r0 = 200e-9 from (0:inf);
    parameter real ich_r1 = 50e-9 from (0:inf);
    parameter real ratio = 11 from (1:inf);
    parameter real ileak = 0;
    parameter real c = 10e-12 from (0:inf);
    parameter real cfoot = 1.5e-12 from (0:inf);
    parameter real xoff_r0 = 0.6;
    parameter real xoff_r1 = 0.55;
    parameter real xsoft = 5e-3 from (0:inf);
    parameter real headroom = 0.3;
    parameter real thold = 13.3e-6 from (0:inf);
    parameter real grst = 1e-4 from (0:inf);

    // follower curve from x to vso_int, sixteen points
    parameter real fx0 = 0.0;
    parameter real fx1 = 0.5;
    parameter real fx2 = 0.6;
    parameter real fx3 = 0.7;
    parameter real fx4 = 0.8;
    parameter real fx5 = 0.9;
    parameter real fx6 = 1.0;
    parameter real fx7 = 1.2;
    parameter real fx8 = 1.4;
    parameter real fx9 = 1.6;
    parameter real fx10 = 1.8;
    parameter real fx11 = 2.0;
    parameter real fx12 = 2.1;
    parameter real fx13 = 2.2;
    parameter real fx14 = 2.3;
    parameter real fx15 = 2.4;
    parameter real fv0 = 0.0;
    parameter real fv1 = 0.0;
    parameter real fv2 = 0.01;
    parameter real fv3 = 0.05;
    parameter real fv4 = 0.12;
    parameter real fv5 = 0.2;
    parameter real fv6 = 0.28;
    parameter real fv7 = 0.45;
    parameter real fv8 = 0.62;
    parameter real fv9 = 0.79;
    parameter real fv10 = 0.96;
    parameter real fv11 = 1.12;
    parameter real fv12 = 1.18;
    parameter real fv13 = 1.2;
    parameter real fv14 = 1.2;
    parameter real fv15 = 1.2;
    parameter real vfinal = 1.2;

    // buffer and output noise
    parameter real voffset = 0.0;
    parameter real vfloor = 0.0;
    parameter real tbuf = 75e-9 from (0:inf);
    parameter real rout = 100 from (0:inf);
    parameter real noise_white = 0 from [0:inf);
    parameter real noise_flicker = 0 from [0:inf);
    parameter real noise_exponent = 1 from (0:inf);

    real threshold, enabled, slow, ich, xoff, cmul, top, reset, vx, follow, target, driven;

    analog function real softplus;
        input arg;
        real arg;
        begin
            if (arg > 40)
                softplus = arg;
            else
                softplus = ln(1 + exp(arg));
        end
    endfunction

    analog begin
        // logic inputs, tripped at half of vddl
        threshold = 0.5 * V(vddl, vss);
        enabled = 0.5 * (1 + tanh((V(en, vss) - threshold) / 0.02));
        slow = 0.5 * (1 + tanh((V(range, vss) - threshold) / 0.02));

        // reset hold: en low fills the timer, en high empties it at a fixed rate,
        // and the core stays in reset until it has fallen halfway
        I(hold, vss) <+ 1e-4 * (V(hold, vss) - 1) * (1 - enabled);
        I(hold, vss) <+ 1e-12 * 0.5 / thold * enabled * tanh(V(hold, vss) / 0.01);
        I(hold, vss) <+ ddt(1e-12 * V(hold, vss));
        reset = 0.5 * (1 + tanh((V(hold, vss) - 0.5) / 0.02));

        // ramp node: the array with its multiplier above the knee, the parasitics below it;
        // ileak is the part of the charge current that does not scale with ich
        ich = ich_r0 * (1 - slow) + ich_r1 * slow;
        xoff = xoff_r0 * (1 - slow) + xoff_r1 * slow;
        cmul = ratio * c - cfoot;
        top = V(vdd, vss) - headroom;
        I(x, vss) <+ ddt(cfoot * V(x, vss) + cmul * xsoft * softplus((V(x, vss) - xoff) / xsoft));
        I(x, vss) <+ -(ich + ileak) * 0.5 * (1 - tanh((V(x, vss) - top) / 0.05));
        I(x, vss) <+ grst * reset * V(x, vss);
        // 1 pS holds x to a finite value in an operating point once the source has run out
        I(x, vss) <+ 1e-12 * V(x, vss);

        // follower from x to vso_int, held at ground in reset
        vx = V(x, vss);
        if (vx < fx0) follow = fv0;
        `SEGMENT(fx0, fv0, fx1, fv1)
        `SEGMENT(fx1, fv1, fx2, fv2)
        `SEGMENT(fx2, fv2, fx3, fv3)
        `SEGMENT(fx3, fv3, fx4, fv4)
        `SEGMENT(fx4, fv4, fx5, fv5)
        `SEGMENT(fx5, fv5, fx6, fv6)
        `SEGMENT(fx6, fv6, fx7, fv7)
        `SEGMENT(fx7, fv7, fx8, fv8)
        `SEGMENT(fx8, fv8, fx9, fv9)
        `SEGMENT(fx9, fv9, fx10, fv10)
        `SEGMENT(fx10, fv10, fx11, fv11)
        `SEGMENT(fx11, fv11, fx12, fv12)
        `SEGMENT(fx12, fv12, fx13, fv13)
        `SEGMENT(fx13, fv13, fx14, fv14)
        `SEGMENT(fx14, fv14, fx15, fv15)
        else follow = fv15;
        target = min(follow, vfinal) * (1 - reset);

        // buffer: one pole, its offset, the floor that its output stage cannot pull below,
        // and the output noise as a current into rout
        I(buffered, vss) <+ V(buffered, vss) - target;
        I(buffered, vss) <+ ddt(tbuf * V(buffered, vss));
        driven = V(buffered, vss) + voffset;
        driven = 0.5 * (driven + vfloor + sqrt((driven - vfloor) * (driven - vfloor) + 1e-6));
        I(vso, vss) <+ (V(vso, vss) - driven) / rout;
        I(vso, vss) <+ white_noise(noise_white / (rout * rout), "white");
        I(vso, vss) <+ flicker_noise(noise_flicker / (rout * rout), noise_exponent, "flicker");
    end
endmodule

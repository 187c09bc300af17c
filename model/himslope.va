`include "constants.vams"
`include "disciplines.vams"

// linear segment of a transfer curve between points a and b
`define SEGMENT(xa, va, xb, vb) else if (vx < xb) follow = va + (vb - va) * (vx - xa) / (xb - xa);
`define BUFSEG(xa, va, xb, vb) else if (vb_in < xb) driven = va + (vb - va) * (vb_in - xa) / (xb - xa);

module himslope_model(en, range, vso, vddl, vdd, vss);
    inout en, range, vso, vddl, vdd, vss;
    electrical en, range, vso, vddl, vdd, vss;
    electrical x, hold, buffered, bhold;

    // charge current, ramp node and reset
    parameter real ich_r0 = 200e-9 from (0:inf);
    parameter real ich_r1 = 50e-9 from (0:inf);
    parameter real ratio = 11 from (1:inf);
    parameter real ileak = 0;
    parameter real c = 10e-12 from (0:inf);
    parameter real xrest_r0 = 0.49 from [0:inf);
    parameter real xrest_r1 = 0.45 from [0:inf);
    parameter real headroom = 0.3;
    parameter real thold = 13.3e-6 from (0:inf);
    parameter real grst = 1e-3 from (0:inf);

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
    // buffer transfer near ground, eight points from a dc sweep of the buffer alone: bv0 is its
    // floor with the input at ground, and the offset moves from bv7 - bx7 to voffset at vfinal
    parameter real bx0 = 0.0;
    parameter real bx1 = 0.5e-3;
    parameter real bx2 = 1e-3;
    parameter real bx3 = 2e-3;
    parameter real bx4 = 4e-3;
    parameter real bx5 = 8e-3;
    parameter real bx6 = 16e-3;
    parameter real bx7 = 32e-3;
    parameter real bv0 = 0.3e-3;
    parameter real bv1 = 0.55e-3;
    parameter real bv2 = 0.9e-3;
    parameter real bv3 = 1.8e-3;
    parameter real bv4 = 3.7e-3;
    parameter real bv5 = 7.6e-3;
    parameter real bv6 = 15.5e-3;
    parameter real bv7 = 31.4e-3;
    parameter real tbuf = 75e-9 from (0:inf);
    parameter real trel = 50e-6 from (0:inf);
    parameter real vrel = 0.6e-3 from (0:inf);
    parameter real rout = 100 from (0:inf);
    parameter real noise_white = 0 from [0:inf);
    parameter real noise_flicker = 0 from [0:inf);
    parameter real noise_exponent = 1 from (0:inf);

    real threshold, enabled, slow, ich, xrest, top, reset, vx, follow, target, vb_in, driven;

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

        // ramp node: the array times its multiplier, charged by ich; ileak is the part of the
        // charge current that does not scale with ich. In reset the plates are shorted and x
        // rests at the multiplier diodes' voltage for the range's ich.
        ich = ich_r0 * (1 - slow) + ich_r1 * slow;
        xrest = xrest_r0 * (1 - slow) + xrest_r1 * slow;
        top = V(vdd, vss) - headroom;
        I(x, vss) <+ ddt(ratio * c * V(x, vss));
        I(x, vss) <+ -(ich + ileak) * 0.5 * (1 - tanh((V(x, vss) - top) / 0.05));
        I(x, vss) <+ grst * reset * (V(x, vss) - xrest);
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

        // buffer: one pole, then its dc transfer, with the floor that its output stage cannot
        // pull below and an offset that grows as m6 leaves triode; the output noise is a
        // current into rout
        I(buffered, vss) <+ V(buffered, vss) - target;
        I(buffered, vss) <+ ddt(tbuf * V(buffered, vss));
        vb_in = V(buffered, vss);
        if (vb_in < bx0) driven = bv0;
        `BUFSEG(bx0, bv0, bx1, bv1)
        `BUFSEG(bx1, bv1, bx2, bv2)
        `BUFSEG(bx2, bv2, bx3, bv3)
        `BUFSEG(bx3, bv3, bx4, bv4)
        `BUFSEG(bx4, bv4, bx5, bv5)
        `BUFSEG(bx5, bv5, bx6, bv6)
        `BUFSEG(bx6, bv6, bx7, bv7)
        `BUFSEG(bx7, bv7, vfinal, vfinal + voffset)
        else driven = vb_in + voffset;
        // rst pulls the first stage up, so m6 holds vso at ground in reset; after the release
        // the first stage walks down with little loop gain while m6 is in triode. The block run
        // gives the time constant trel at the output level vrel; the loop gain there grows as the
        // square of the output, so the hold lets go faster as the transfer rises
        I(bhold, vss) <+ ddt(trel * V(bhold, vss));
        I(bhold, vss) <+ (V(bhold, vss) - reset) * (1 + (driven / vrel) * (driven / vrel));
        I(bhold, vss) <+ 1e3 * reset * (V(bhold, vss) - 1);
        driven = driven * (1 - V(bhold, vss));
        I(vso, vss) <+ (V(vso, vss) - driven) / rout;
        I(vso, vss) <+ white_noise(noise_white / (rout * rout), "white");
        I(vso, vss) <+ flicker_noise(noise_flicker / (rout * rout), noise_exponent, "flicker");
    end
endmodule

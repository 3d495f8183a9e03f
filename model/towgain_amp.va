// ----------------------------------------------------------------------------
// towgain_amp.va    two-stage Miller macromodel of towgain_amp
// ----------------------------------------------------------------------------

`include "disciplines.vams"

module towgain_amp(vdd, vss, ibias, inp, inn, out, pd);
    inout vdd, vss, ibias, inp, inn, out, pd;
    electrical vdd, vss, ibias, inp, inn, out, pd;
    electrical x, z;

    // input stage
    parameter real gm1    = 350e-6  from (0:inf);
    parameter real itail  = 32e-6   from (0:inf);
    parameter real vos    = 0.0;

    // first-stage output
    parameter real r1     = 1e9     from (0:inf);
    parameter real c1     = 0.3e-12 from (0:inf);
    parameter real vx0    = 0.8;

    // compensation
    parameter real cc     = 3.27e-12 from (0:inf);
    parameter real rz     = 1.7e3    from [0:inf);

    // second stage
    parameter real gm2    = 2.9e-3  from (0:inf);
    parameter real isrc   = 1e-3    from (0:inf);
    parameter real isink  = 200e-6  from (0:inf);
    parameter real ro     = 30e3    from (0:inf);
    parameter real vo0    = 1.0;

    // output clamps
    parameter real vol    = 0.05;
    parameter real voh    = 1.7;
    parameter real gclamp = 0.1     from (0:inf);
    parameter real vclamp = 0.01    from (0:inf);

    // supply path and supply current
    parameter real gdd    = 0.0;
    parameter real vdd0   = 1.8;
    parameter real iq     = 336e-6  from [0:inf);
    parameter real rbias  = 70e3    from (0:inf);

    // power-down
    parameter real ipd    = 1e-9    from [0:inf);
    parameter real vpd    = 0.05    from (0:inf);
    parameter real roff   = 1e12    from (0:inf);

    real on, i1, i2, drive, high, low;

    analog function real softplus;
        input arg;
        real arg;
        softplus = max(arg, 0.0) + ln(1.0 + exp(-abs(arg)));
    endfunction

    analog begin
        // 1 while pd is low, 0 once it is high, smooth about half the supply
        on = 0.5 * (1.0 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / vpd));

        // input stage, drawn out of x
        i1 = on * itail * tanh(gm1 * (V(inp, inn) + vos) / itail);
        I(x, vss) <+ i1;

        // first-stage output
        I(x, vss) <+ c1 * ddt(V(x, vss)) + (V(x, vss) - vx0) / r1;
        I(vdd, x) <+ on * gdd * (V(vdd, vss) - vdd0);

        // compensation
        I(x, z)   <+ V(x, z) / rz;
        I(z, out) <+ cc * ddt(V(z, out));

        // second stage, sourcing from vdd
        drive = gm2 * (vx0 - V(x, vss));
        if (drive > 0)
            i2 = isrc * tanh(drive / isrc);
        else
            i2 = isink * tanh(drive / isink);
        I(vdd, out) <+ on * i2;
        I(out, vss) <+ on * (V(out, vss) - vo0) / ro + (1.0 - on) * V(out, vss) / roff;

        // output clamps
        high  = vclamp * softplus((V(out, vss) - voh) / vclamp);
        low   = vclamp * softplus((vol - V(out, vss)) / vclamp);
        I(out, vss) <+ on * gclamp * (high - low);

        // supply current and bias input; the ibias pin opens in power-down
        I(vdd, vss)   <+ on * iq + (1.0 - on) * ipd;
        I(ibias, vss) <+ on * V(ibias, vss) / rbias;
    end
endmodule

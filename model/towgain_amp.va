// ----------------------------------------------------------------------------
// towgain_amp.va    two-stage Miller macromodel of towgain_amp
// ----------------------------------------------------------------------------

`include "disciplines.vams"

module towgain_amp(vdd, vss, ibias, inp, inn, out, pd, lp);
    inout vdd, vss, ibias, inp, inn, out, pd, lp;
    electrical vdd, vss, ibias, inp, inn, out, pd, lp;
    electrical x, z;

    // input stage
    parameter real gm1       = 350e-6   from (0:inf);
    parameter real itail     = 32e-6    from (0:inf);
    parameter real vos       = 0.0;

    // first-stage output
    parameter real r1        = 1e9      from (0:inf);
    parameter real c1        = 0.3e-12  from (0:inf);
    parameter real vx0       = 0.8;

    // compensation
    parameter real cc        = 3.27e-12 from (0:inf);
    parameter real rz        = 1.7e3    from [0:inf);

    // second stage
    parameter real gm2       = 2.9e-3   from (0:inf);
    parameter real isrc      = 1e-3     from (0:inf);
    parameter real isink     = 200e-6   from (0:inf);
    parameter real ro        = 30e3     from (0:inf);
    parameter real vo0       = 1.0;

    // output clamps
    parameter real vol       = 0.05;
    parameter real voh       = 1.7;
    parameter real gclamp    = 0.1      from (0:inf);
    parameter real vclamp    = 0.01     from (0:inf);

    // supply path and supply current
    parameter real gdd       = 0.0;
    parameter real vdd0      = 1.8;
    parameter real iq        = 336e-6   from [0:inf);
    parameter real rbias     = 70e3     from (0:inf);

    // power-down
    parameter real ipd       = 1e-9     from [0:inf);
    parameter real vpd       = 0.05     from (0:inf);
    parameter real roff      = 1e12     from (0:inf);

    // low-power mode
    parameter real vlp       = 0.05     from (0:inf);

    // second set, lp high
    parameter real gm1_lp    = 175e-6   from (0:inf);
    parameter real itail_lp  = 16e-6    from (0:inf);
    parameter real vos_lp    = 0.0;
    parameter real r1_lp     = 2e9      from (0:inf);
    parameter real c1_lp     = 0.3e-12  from (0:inf);
    parameter real vx0_lp    = 0.8;
    parameter real cc_lp     = 3.27e-12 from (0:inf);
    parameter real rz_lp     = 2.6e3    from [0:inf);
    parameter real gm2_lp    = 1.9e-3   from (0:inf);
    parameter real isrc_lp   = 1e-3     from (0:inf);
    parameter real isink_lp  = 100e-6   from (0:inf);
    parameter real ro_lp     = 60e3     from (0:inf);
    parameter real vo0_lp    = 1.0;
    parameter real vol_lp    = 0.05;
    parameter real voh_lp    = 1.7;
    parameter real gdd_lp    = 0.0;
    parameter real vdd0_lp   = 1.8;
    parameter real iq_lp     = 168e-6   from [0:inf);
    parameter real ipd_lp    = 1e-9     from [0:inf);

    real on, mode, i1, i2, drive, high, low;
    real gm1_eff, itail_eff, vos_eff, r1_eff, c1_eff, vx0_eff, cc_eff, rz_eff, gm2_eff, isrc_eff, isink_eff;
    real ro_eff, vo0_eff, vol_eff, voh_eff, gdd_eff, vdd0_eff, iq_eff, ipd_eff;

    analog function real softplus;
        input arg;
        real arg;
        softplus = max(arg, 0.0) + ln(1.0 + exp(-abs(arg)));
    endfunction

    analog begin
        // 1 while pd is low, 0 once it is high, smooth about half the supply
        on = 0.5 * (1.0 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / vpd));

        // 0 while lp is low, 1 once it is high, in the same way
        mode = 0.5 * (1.0 + tanh((V(lp, vss) - 0.5 * V(vdd, vss)) / vlp));

        // parameters of the mode
        gm1_eff   = gm1   + mode * (gm1_lp   - gm1);
        itail_eff = itail + mode * (itail_lp - itail);
        vos_eff   = vos   + mode * (vos_lp   - vos);
        r1_eff    = r1    + mode * (r1_lp    - r1);
        c1_eff    = c1    + mode * (c1_lp    - c1);
        vx0_eff   = vx0   + mode * (vx0_lp   - vx0);
        cc_eff    = cc    + mode * (cc_lp    - cc);
        rz_eff    = rz    + mode * (rz_lp    - rz);
        gm2_eff   = gm2   + mode * (gm2_lp   - gm2);
        isrc_eff  = isrc  + mode * (isrc_lp  - isrc);
        isink_eff = isink + mode * (isink_lp - isink);
        ro_eff    = ro    + mode * (ro_lp    - ro);
        vo0_eff   = vo0   + mode * (vo0_lp   - vo0);
        vol_eff   = vol   + mode * (vol_lp   - vol);
        voh_eff   = voh   + mode * (voh_lp   - voh);
        gdd_eff   = gdd   + mode * (gdd_lp   - gdd);
        vdd0_eff  = vdd0  + mode * (vdd0_lp  - vdd0);
        iq_eff    = iq    + mode * (iq_lp    - iq);
        ipd_eff   = ipd   + mode * (ipd_lp   - ipd);

        // input stage, drawn out of x
        i1 = on * itail_eff * tanh(gm1_eff * (V(inp, inn) + vos_eff) / itail_eff);
        I(x, vss) <+ i1;

        // first-stage output
        I(x, vss) <+ c1_eff * ddt(V(x, vss)) + (V(x, vss) - vx0_eff) / r1_eff;
        I(vdd, x) <+ on * gdd_eff * (V(vdd, vss) - vdd0_eff);

        // compensation
        I(x, z)   <+ V(x, z) / rz_eff;
        I(z, out) <+ cc_eff * ddt(V(z, out));

        // second stage, sourcing from vdd
        drive = gm2_eff * (vx0_eff - V(x, vss));
        if (drive > 0)
            i2 = isrc_eff * tanh(drive / isrc_eff);
        else
            i2 = isink_eff * tanh(drive / isink_eff);
        I(vdd, out) <+ on * i2;
        I(out, vss) <+ on * (V(out, vss) - vo0_eff) / ro_eff + (1.0 - on) * V(out, vss) / roff;

        // output clamps
        high  = vclamp * softplus((V(out, vss) - voh_eff) / vclamp);
        low   = vclamp * softplus((vol_eff - V(out, vss)) / vclamp);
        I(out, vss) <+ on * gclamp * (high - low);

        // supply current and bias input; the ibias pin opens in power-down
        I(vdd, vss)   <+ on * iq_eff + (1.0 - on) * ipd_eff;
        I(ibias, vss) <+ on * V(ibias, vss) / rbias;
    end
endmodule

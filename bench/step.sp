towgain 0.5 V output steps of the gain-of-4 stage, falling then rising
* ----------------------------------------------------------------------------
* step.sp    125 mV input steps with 5 ns edges through 100 ohm
* ----------------------------------------------------------------------------
.include ../build/xschem/towgain_g4.spice

* defaults for a run by hand; signoff sets vdd after these
.param vdd=1.8 step=0.125

* 0.01% of 0.5 V is 50 uV, so the solution must be far tighter than that
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

* supply, bias and common mode
vdd   vdd 0 {vdd}
ibias vdd bias 10u
rbias vdd bias 10meg
vcm   cm 0 1.0
rcm   cm vcm 100

* input steps about vcm at 1 us and 2.5 us; 125 mV takes out from 1.25 V
* down to 0.75 V and back
vsig  src 0 pwl(0 {1 - step / 2} 1u {1 - step / 2} 1.005u {1 + step / 2}
+               2.5u {1 + step / 2} 2.505u {1 - step / 2})
rsig  src in 100

* low-power mode, lp high for the lp rows
.param lp = 0
vlp   lp 0 {lp*vdd}

xdut  vdd 0 bias vcm in out 0 lp towgain_g4
cload out 0 10p

.control
op
write op.raw v(vdd) v(out) v(in)
tran 0.5n 4u 0 1n
write step.raw v(out) v(in) v(xdut.xamp.sp_l) v(xdut.xamp.sp_r)
.endc
.end

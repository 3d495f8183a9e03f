towgain start-up of the gain-of-4 stage
* ----------------------------------------------------------------------------
* startup.sp    VDD, ibias, vcm and the input ramp together in 1 us
* ----------------------------------------------------------------------------
.include ../build/xschem/towgain_g4.spice

* defaults for a run by hand; signoff sets vdd after these
.param vdd=1.8

.options reltol=1e-5 vntol=1e-8

* every source starts at zero and ramps in 1 us
vdd   vdd 0 pwl(0 0 1u {vdd})
ibias vdd bias pwl(0 0 1u 10u)
rbias vdd bias 10meg
vcm   cm 0 pwl(0 0 1u 1.0)
rcm   cm vcm 100
vsig  src 0 pwl(0 0 1u 1.0)
rsig  src in 100

* low-power mode, lp high for the lp rows
.param lp = 0
vlp   lp 0 {lp*vdd}

xdut  vdd 0 bias vcm in out 0 lp towgain_g4
cload out 0 10p

.control
tran 5n 26u 0 20n uic
write startup.raw v(out) v(xdut.xamp.gp) v(xdut.xamp.gn) v(bias)
write op.raw v(vdd)
.endc
.end

towgain mode change of the gain-of-4 stage at rest
* ----------------------------------------------------------------------------
* mode_switch.sp    lp rises at 0.5 us and falls at 4.5 us
* ----------------------------------------------------------------------------
.include ../build/xschem/towgain_g4.spice

* defaults for a run by hand; signoff sets vdd after these
.param vdd=1.8

* out must settle to 1 mV, so the solution is kept tight
.options reltol=1e-5 vntol=1e-8

* supply, bias and common mode; the bias source hangs from vdd
vdd   vdd 0 {vdd}
ibias vdd bias 10u
rbias vdd bias 10meg
vcm   cm 0 1.0
rcm   cm vcm 100

* input at vcm through its source resistance
vsig  src 0 1.0
rsig  src in 100

* lp low at the operating point, high from 0.5 us, low again from 4.5 us;
* 5 ns edges through the source resistance
vlp   lpsrc 0 pwl(0 0 0.5u 0 0.505u {vdd} 4.5u {vdd} 4.505u 0)
rlp   lpsrc lp 100

xdut  vdd 0 bias vcm in out 0 lp towgain_g4
cload out 0 10p

.control
op
write op.raw v(vdd) v(out)
tran 5n 8.5u 0 10n
write mode_switch.raw v(out) v(lp) v(xdut.xamp.gp) v(xdut.xamp.gn) v(xdut.xamp.out1)
.endc
.end

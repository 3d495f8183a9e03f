towgain supply current at idle
* ----------------------------------------------------------------------------
* supply.sp    towgain_g4 at rest, bias source included
* ----------------------------------------------------------------------------
.include ../build/xschem/towgain_g4.spice

* defaults for a run by hand; signoff sets vdd after these
.param vdd=1.8

* supply, bias and common mode; the bias source hangs from vdd
vdd   vdd 0 {vdd}
ibias vdd bias 10u
rbias vdd bias 10meg
vcm   cm 0 1.0
rcm   cm vcm 100

* input at vcm through its source resistance
vsig  src 0 1.0
rsig  src in 100

* low-power mode, lp high for the lp rows
.param lp = 0
vlp   lp 0 {lp*vdd}

xdut  vdd 0 bias vcm in out 0 lp towgain_g4
cload out 0 10p

.control
op
write op.raw v(vdd) v(out)
tran 10n 3u
write supply.raw i(vdd) v(vdd)
.endc
.end

towgain input offset of one mismatch sample
* ----------------------------------------------------------------------------
* offset.sp    towgain_amp as a follower at vcm
* ----------------------------------------------------------------------------
.include ../build/xschem/towgain_amp.spice
.include ../build/xschem/towgain_fbnet.spice

* defaults for a run by hand; signoff sets vdd after these
.param vdd=1.8

* supply, bias and common mode
vdd   vdd 0 {vdd}
ibias vdd bias 10u
rbias vdd bias 10meg
vcm   cm 0 1.0
rcm   cm inp 100

* low-power mode, lp high for the lp rows
.param lp = 0
vlp   lp 0 {lp*vdd}

* follower with its load
xdut  vdd 0 bias inp out out 0 lp towgain_amp
cload out 0 10p
xnet  ret sum out 0 towgain_fbnet
vret  ret 0 1.0

* the offset comes from a transient, because a failed operating point
* turns into a transient one without a word
.control
op
write op.raw v(vdd) v(out) v(inp)
tran 10n 3u
write offset.raw v(out) v(inp)
.endc
.end

towgain supply rejection of the gain-of-4 stage
* ----------------------------------------------------------------------------
* psrr.sp    AC on the input, then on VDD
* ----------------------------------------------------------------------------
.include ../build/xschem/towgain_g4.spice

* defaults for a run by hand; signoff sets vdd after these
.param vdd=1.8 signal=1 ripple=0

* supply, bias and common mode
vdd   vdd 0 dc {vdd} ac {ripple}
ibias vdd bias 10u
rbias vdd bias 10meg
vcm   cm 0 1.0
rcm   cm vcm 100

* signal through its source resistance into the in pin
vsig src 0 dc 1.0 ac {signal}
rsig src in 100

* low-power mode, lp high for the lp rows
.param lp = 0
vlp   lp 0 {lp*vdd}

xdut  vdd 0 bias vcm in out 0 lp towgain_g4
cload out 0 10p

.control
op
write op.raw v(vdd) v(out) v(in)
ac dec 20 100 100meg
write psrr_in.raw v(out) v(in)
alterparam signal=0
alterparam ripple=1
reset
ac dec 20 100 100meg
write psrr_vdd.raw v(out) v(vdd)
.endc
.end

towgain two-tone intermodulation of the gain-of-4 stage
* ----------------------------------------------------------------------------
* two_tone.sp    400 kHz and 500 kHz at 125 mV each at out
* ----------------------------------------------------------------------------
.include ../build/xschem/towgain_g4.spice

* defaults for a run by hand; signoff sets vdd after these
.param vdd=1.8 level=31.25m timestep=5n
.csparam bound={timestep}

* IM3 at -90 dBc of 125 mV is 4 uV, so the solution must be far tighter. The
* step bound, not the error control, sets nearly every step, because uneven
* steps raise the floor (filter/filter_two_tone.sp). The record runs the
* transistors at half the bound as well (timestep=2.5n). abstol stays at its
* default to let the model's operating point converge in the same deck.
.options reltol=1e-6 vntol=1e-9

* supply, bias and common mode
vdd   vdd 0 {vdd}
ibias vdd bias 10u
rbias vdd bias 10meg
vcm   cm 0 1.0
rcm   cm vcm 100

* two tones about vcm straight into in, so that in carries exactly 31.25 mV
* each; both start at zero phase, so the source has no step
vtone1 tone 0 sin(1.0 {level} 400k)
vtone2 in tone sin(0 {level} 500k)

* low-power mode, lp high for the lp rows
.param lp = 0
vlp   lp 0 {lp*vdd}

xdut  vdd 0 bias vcm in out 0 lp towgain_g4
cload out 0 10p

* 20 us to settle, then 20 periods of the 100 kHz difference. Saving starts
* 1 us early because ngspice saves from its first step past tstart.
.control
op
write op.raw v(vdd) v(out) v(in)
tran $&bound 220u 19u $&bound
write two_tone.raw v(out) v(in)
.endc
.end

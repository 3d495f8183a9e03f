towgain channel filter, two-tone intermodulation on the amplifier model
* ----------------------------------------------------------------------------
* filter_two_tone.sp    400 kHz and 500 kHz at 250 mV each, 2 ms window
* ----------------------------------------------------------------------------
.include header.spice
.include towgain_amp_fit.spice
.include channel_filter.spice

* IM3 near -77 dBc of 250 mV is 35 uV, so the solution must be far tighter.
* The 10 ns step bound, not the error control, sets nearly every step: uneven
* steps at reltol=1e-7 or a 20 ns bound raise the linear floor to -99 dBc and
* -93 dBc. abstol stays at its default, since 1e-14 stops the operating point
* from converging and the transient then starts from a latched state.
.options reltol=1e-6 vntol=1e-9

* supply, one 10 uA bias for each amplifier, common mode
vdd    vdd 0 {vdd}
ibias1 vdd bias1 10u
rbias1 vdd bias1 10meg
ibias2 vdd bias2 10u
rbias2 vdd bias2 10meg
ibias3 vdd bias3 10u
rbias3 vdd bias3 10meg
ibias4 vdd bias4 10u
rbias4 vdd bias4 10meg
vcm    cm 0 1.0
rcm    cm vcm 100

* low-power mode off, since the resistors are predistorted for the full-power GBW
.param lp = 0
vlp    lp 0 {lp*vdd}

* two tones about the common mode through 100 ohm, both starting at zero
* phase, so the source has no step
vtone1  tone 0 sin(1.0 0.25 400k)
vtone2  src tone sin(0 0.25 500k)
rsig    src in 100
xfilter vdd 0 vcm in out 0 lp bias1 bias2 bias3 bias4 channel_filter
cload   out 0 10p

* 20 us to settle, then 200 periods of the 100 kHz difference. Saving starts
* 1 us early because ngspice saves from its first step past tstart.
.control
pre_osdi towgain_amp.osdi
set num_threads=1
tran 10n 2.02m 19u 10n
write filter_two_tone.raw v(out) v(src) v(xfilter.bp1) v(xfilter.lp1) v(xfilter.bp2)
.endc
.end

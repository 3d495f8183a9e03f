towgain channel filter, AC response on the amplifier model
* ----------------------------------------------------------------------------
* filter_ac.sp    channel_filter small-signal response, model alone
* ----------------------------------------------------------------------------
.include header.spice
.include towgain_amp_fit.spice
.include channel_filter.spice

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

* source at the common mode through 100 ohm, ADC load on out
vsig    src 0 dc 1.0 ac 1
rsig    src in 100
xfilter vdd 0 vcm in out 0 lp bias1 bias2 bias3 bias4 channel_filter
cload   out 0 10p

.control
pre_osdi towgain_amp.osdi
set num_threads=1
op
write op.raw v(vdd) v(vcm) v(in) v(out) v(xfilter.bp1) v(xfilter.lp1) v(xfilter.bp2)
ac dec 100 10k 10meg
write filter_ac.raw v(out) v(src)
.endc
.end

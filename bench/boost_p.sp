towgain boosting loop of the PMOS cascode and its auxiliary amplifier
* ----------------------------------------------------------------------------
* boost_p.sp    Tian probes in the main loop and at gp
* ----------------------------------------------------------------------------
.include ../build/xschem/towgain_amp.spice
.include ../build/xschem/towgain_fbnet.spice
.include ../build/bench/towgain_amp_split.spice

* defaults for a run by hand; signoff sets vdd after these
.param vdd=1.8 probe_v=1 probe_i=0 aux_v=0 aux_i=0

* supply, bias and common mode
vdd   vdd 0 {vdd}
ibias vdd bias 10u
rbias vdd bias 10meg noisy=0
vcm   cm 0 1.0
rcm   cm inp 100

* low-power mode, lp high for the lp rows
.param lp = 0
vlp   lp 0 {lp*vdd}

* amplifier with the main probe from out to inn and the second from aux to gp_cascode
xdut   vdd 0 bias inp inn out 0 lp aux cascode gn gn towgain_amp_split
vprobe inn out dc 0 ac {probe_v}
iprobe 0 out dc 0 ac {probe_i}
vaux   cascode aux dc 0 ac {aux_v}
iaux   0 aux dc 0 ac {aux_i}

* load: 10 pF and the network, returned to a 1.0 V source of its own
cload out 0 10p
xnet  ret sum out 0 towgain_fbnet
vret  ret 0 1.0

.control
op
write op.raw v(vdd) v(out) v(aux)

* the boosting loop holds both cascode sources together
let sp_r_sp_l_mv = abs(v(xdut.sp_r) - v(xdut.sp_l)) * 1e3
let gp_v = v(aux)
print sp_r_sp_l_mv gp_v

* main loop: voltage run, then current run
ac dec 40 1m 10g
write loop_v.raw v(out) i(vprobe)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 1m 10g
write loop_i.raw v(out) i(vprobe)

* boosting loop
alterparam probe_i=0
alterparam aux_v=1
reset
ac dec 40 1m 10g
write aux_v.raw v(aux) i(vaux) v(xdut.sp_l) v(xdut.sp_r)
alterparam aux_v=0
alterparam aux_i=1
reset
ac dec 40 1m 10g
write aux_i.raw v(aux) i(vaux)
.endc
.end

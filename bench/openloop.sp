towgain open-loop gain, unity-gain bandwidth and phase margin
* ----------------------------------------------------------------------------
* openloop.sp    Tian probe in the unity-gain loop of towgain_amp
* ----------------------------------------------------------------------------
.include ../build/xschem/towgain_amp.spice
.include ../build/xschem/towgain_fbnet.spice

* defaults for a run by hand; signoff sets vdd after these
.param vdd=1.8 probe_v=1 probe_i=0 shared=0

* supply, bias and common mode
vdd   vdd 0 {vdd}
ibias vdd bias 10u
rbias vdd bias 10meg noisy=0
vcm   cm 0 1.0
rcm   cm inp 100

* low-power mode, lp high for the lp rows
.param lp = 0
vlp   lp 0 {lp*vdd}

* amplifier with the probe from out to inn
xdut   vdd 0 bias inp inn out 0 lp towgain_amp
vprobe inn out dc 0 ac {probe_v}
iprobe 0 out dc 0 ac {probe_i}

* load: 10 pF and the network, returned to a 1.0 V source of its own
* (shared=1 returns it to inp instead, for the record of the shared case)
cload out 0 10p
xnet  ret sum out 0 towgain_fbnet
vret  return 0 1.0
rret  return ret {shared > 0.5 ? 1e12 : 1e-3}
rjoin ret inp {shared > 0.5 ? 1e-3 : 1e12}

.control
op
write op.raw v(vdd) v(out) v(inp)

* headroom of the fold, the cascodes and the second stage, from node voltages
* alone because a drawn cell's devices are renumbered; vds less vdsat of each
* device comes from the headroom bench on the schematic
let cascode_p_v = v(xdut.sp_r) - v(xdut.out1)
let cascode_n_v = v(xdut.out1) - v(xdut.sn_r)
let source_l_v = v(vdd) - v(xdut.sp_l)
let source_r_v = v(vdd) - v(xdut.sp_r)
let mirror_l_v = v(xdut.sn_l)
let mirror_r_v = v(xdut.sn_r)
let out1_v = v(xdut.out1)
let gp_v = v(xdut.gp)
let gn_v = v(xdut.gn)
print cascode_p_v cascode_n_v source_l_v source_r_v mirror_l_v mirror_r_v out1_v gp_v gn_v

* voltage run, then current run
ac dec 20 1m 1g
write loop_v.raw v(out) i(vprobe)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 20 1m 1g
write loop_i.raw v(out) i(vprobe)
.endc
.end

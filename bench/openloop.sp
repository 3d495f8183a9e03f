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

* amplifier with the probe from out to inn
xdut   vdd 0 bias inp inn out towgain_amp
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

* headroom of the fold, the cascodes and the second stage
let cascode_p_v = v(xdut.sp_r) - v(xdut.out1)
let cascode_n_v = v(xdut.out1) - v(xdut.sn_r)
let source_l_v = abs(@m.xdut.xfc.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfc.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let source_r_v = abs(@m.xdut.xfc.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfc.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let mirror_l_v = abs(@m.xdut.xfc.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfc.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let mirror_r_v = abs(@m.xdut.xfc.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfc.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let tail_v = abs(@m.xdut.xfc.xm0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfc.xm0.msky130_fd_pr__nfet_01v8[vdsat])
let out1_v = v(xdut.out1)
let gm1_us = @m.xdut.xfc.xm2.msky130_fd_pr__nfet_01v8[gm] * 1e6
let cc_pf = @c.xdut.xout.xc1.c1[capacitance] * 1e12
let gbw_estimate_mhz = gm1_us / (2 * pi * cc_pf)
print cascode_p_v cascode_n_v source_l_v source_r_v mirror_l_v mirror_r_v tail_v out1_v gm1_us cc_pf gbw_estimate_mhz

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

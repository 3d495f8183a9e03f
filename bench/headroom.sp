towgain device headroom of the first stage in unity-gain feedback
* ----------------------------------------------------------------------------
* headroom.sp    vds less vdsat of the schematic's devices
* ----------------------------------------------------------------------------
.include ../build/xschem/towgain_amp.spice
.include ../build/xschem/towgain_fbnet.spice

* defaults for a run by hand; signoff sets vdd after these
.param vdd=1.8

* supply, bias and common mode
vdd   vdd 0 {vdd}
ibias vdd bias 10u
rbias vdd bias 10meg noisy=0
vcm   cm 0 1.0
rcm   cm inp 100

* low-power mode, lp high for the lp rows
.param lp = 0
vlp   lp 0 {lp*vdd}

* follower loaded by 10 pF and the network on its own 1.0 V return
xdut  vdd 0 bias inp out out 0 lp towgain_amp
cload out 0 10p
xnet  ret sum out 0 towgain_fbnet
vret  ret 0 1.0

* The device names exist in the schematic only, so this bench runs with
* --schematic once the first stage is drawn.
.control
op
write op.raw v(vdd) v(out)
let source_l_v = abs(@m.xdut.xfc.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfc.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let source_r_v = abs(@m.xdut.xfc.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfc.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_l_v = abs(@m.xdut.xfc.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfc.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cascode_r_v = abs(@m.xdut.xfc.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfc.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ncascode_l_v = abs(@m.xdut.xfc.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfc.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let ncascode_r_v = abs(@m.xdut.xfc.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfc.xm8.msky130_fd_pr__nfet_01v8[vdsat])
let mirror_l_v = abs(@m.xdut.xfc.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfc.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let mirror_r_v = abs(@m.xdut.xfc.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfc.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let tail_v = abs(@m.xdut.xfc.xm0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfc.xm0.msky130_fd_pr__nfet_01v8[vdsat])
let second_stage_v = abs(@m.xdut.xout.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xout.xm6.msky130_fd_pr__pfet_01v8[vdsat])
let sink_v = abs(@m.xdut.xout.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xout.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let gm1_us = @m.xdut.xfc.xm2.msky130_fd_pr__nfet_01v8[gm] * 1e6
print source_l_v source_r_v cascode_l_v cascode_r_v ncascode_l_v ncascode_r_v mirror_l_v mirror_r_v tail_v second_stage_v sink_v gm1_us
.endc
.end

towgain input noise of the amplifier at 100 kHz by device
* ----------------------------------------------------------------------------
* noise_devices.sp    per-device noise parts of the follower at one point
* ----------------------------------------------------------------------------
.include ../build/xschem/towgain_amp.spice
.include ../build/xschem/towgain_fbnet.spice

* defaults for a run by hand; signoff sets vdd after these
.param vdd=1.8

* supply, bias and common mode, as the noise bench
vdd   vdd 0 {vdd}
ibias vdd bias 10u
rbias vdd bias 10meg noisy=0
vcm   cm 0 dc 1.0 ac 1
rcm   cm inp 100 noisy=0

* low-power mode, lp high for the lp rows
.param lp = 0
vlp   lp 0 {lp*vdd}

* follower loaded by 10 pF and the network on its own 1.0 V return
xdut  vdd 0 bias inp out out 0 lp towgain_amp
cload out 0 10p
xnet  ret sum out 0 towgain_fbnet
vret  ret 0 1.0

* One point with its summary: the noise1 plot then holds every device's
* output noise at 100 kHz, thermal (.id) and flicker (.1overf) apart.
.control
op
write op.raw v(vdd) v(out)
noise v(out) vcm dec 1 100k 100k 1
setplot noise1
write parts.raw all
.endc
.end

towgain power-down current of the gain-of-4 stage
* ----------------------------------------------------------------------------
* powerdown.sp    pd high from the operating point on
* ----------------------------------------------------------------------------
.include ../build/xschem/towgain_g4.spice

* defaults for a run by hand; signoff sets vdd after these
.param vdd=1.8

* supply of the stage, and one of its own for the bench's reference
vdd   vdd 0 {vdd}
vref  ref 0 {vdd}

* 10 uA into a pfet_01v8 diode, mirrored into the ibias pin through vpin.
* An ideal source would drive the open pin to a hundred volts.
iref  gate 0 10u
xdiode gate gate ref ref sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
+     sa=0 sb=0 sd=0 mult=1 m=1
xcopy mirror gate ref ref sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
+     sa=0 sb=0 sd=0 mult=1 m=1
vpin  mirror bias 0

* common mode and input at vcm through their source resistances
vcm   cm 0 1.0
rcm   cm vcm 100
vsig  src 0 1.0
rsig  src in 100

* pd held high through its source resistance
vpd   pdsrc 0 {vdd}
rpd   pdsrc pd 100

* low-power mode, lp high for the lp rows
.param lp = 0
vlp   lp 0 {lp*vdd}

xdut  vdd 0 bias vcm in out pd lp towgain_g4
cload out 0 10p

* the current comes from a transient, because a failed operating point
* turns into a transient one without a word
.control
op
write op.raw v(vdd) v(out) v(bias) v(xdut.xamp.gp) v(xdut.xamp.gn) v(xdut.xamp.out1)
+ v(xdut.xamp.vbn) v(xdut.xamp.vbo) v(xdut.xamp.vbp) v(xdut.xamp.vcn) v(xdut.xamp.vcp)
tran 10n 3u
write powerdown.raw i(vdd) i(vpin) v(vdd) v(bias) v(xdut.xamp.gp) v(xdut.xamp.gn) v(xdut.xamp.out1)
+ v(xdut.xamp.vbn) v(xdut.xamp.vbo) v(xdut.xamp.vbp) v(xdut.xamp.vcn) v(xdut.xamp.vcp)
.endc
.end

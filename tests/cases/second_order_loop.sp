towgain test case: two-pole loop behind a Tian probe
* ----------------------------------------------------------------------------
* second_order_loop.sp    gm stages into RC loads, probe from a to b
* ----------------------------------------------------------------------------
* T = gm1 R1 gm2 (R2 || Rb) / ((1 + s R1 C1) (1 + s (R2 || Rb) C2))
*   = 1e4 with poles at 1 kHz and 10 MHz

.param probe_v=1 probe_i=0

g1 n1 0 b 0 1m
r1 n1 0 1meg
c1 n1 0 159.1549431p
g2 0 a n1 0 1m
r2 a 0 20k
c2 a 0 1.591549431p
rb b 0 20k

vprobe b a dc 0 ac {probe_v}
iprobe 0 a dc 0 ac {probe_i}

.control
set num_threads=1
ac dec 20 1 10g
write loop_v.raw v(a) i(vprobe)
set filetype=ascii
write loop_v_ascii.raw v(a) i(vprobe)
unset filetype
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 20 1 10g
write loop_i.raw v(a) i(vprobe)
set filetype=ascii
write loop_i_ascii.raw v(a) i(vprobe)
.endc
.end

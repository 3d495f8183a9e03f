* ----------------------------------------------------------------------------
* channel_filter.spice    1 MHz fourth-order Butterworth low-pass, four amplifiers
* ----------------------------------------------------------------------------
* Resistor lengths are predistorted for an amplifier GBW of 17.5 MHz, so they
* are not the ideal 1/(2 pi f0 C) values (design.rst, section 3).

.subckt channel_filter vdd vss cm in out pd lp bias1 bias2 bias3 bias4

* ----------------------------------------------------------------------------
* Section 1, Q 0.5412
* ----------------------------------------------------------------------------

* lossy inverting integrator, balanced non-inverting integrator
Nf1  vdd vss bias1 cm   sum1 bp1 pd lp towgain_amp_fit
Nf2  vdd vss bias2 nip1 fb1  lp1 pd lp towgain_amp_fit

* L=112.78: rf1 less the 100 ohm source resistance
XR1  in   sum1 vss sky130_fd_pr__res_high_po W=1.41 L=112.78 mult=1 m=1
* L=113.22: 26.35 kOhm, f0 after predistortion
XR2  lp1  sum1 vss sky130_fd_pr__res_high_po W=1.41 L=113.22 mult=1 m=1
* L=55.11: 12.97 kOhm, Q 0.4922 drawn, 0.5412 with the GBW
XR3  bp1  sum1 vss sky130_fd_pr__res_high_po W=1.41 L=55.11 mult=1 m=1
* L=113.22: same time constant on both inputs of Nf2
XR4  bp1  nip1 vss sky130_fd_pr__res_high_po W=1.41 L=113.22 mult=1 m=1
XR5  fb1  cm   vss sky130_fd_pr__res_high_po W=1.41 L=113.22 mult=1 m=1

* 30 x 30 units of 1.818 pF, three for each 5.454 pF
XC1  bp1  sum1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2  bp1  sum1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC3  bp1  sum1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC4  nip1 cm   sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC5  nip1 cm   sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC6  nip1 cm   sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC7  lp1  fb1  sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC8  lp1  fb1  sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC9  lp1  fb1  sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* ----------------------------------------------------------------------------
* Section 2, Q 1.3066
* ----------------------------------------------------------------------------

* lossy inverting integrator, balanced non-inverting integrator
Nf3  vdd vss bias3 cm   sum2 bp2 pd lp towgain_amp_fit
Nf4  vdd vss bias4 nip2 fb2  out pd lp towgain_amp_fit

* L=113.77: 26.48 kOhm, f0 after predistortion, rin2 = rf2 behind Nf2
XR6  lp1  sum2 vss sky130_fd_pr__res_high_po W=1.41 L=113.77 mult=1 m=1
XR7  out  sum2 vss sky130_fd_pr__res_high_po W=1.41 L=113.77 mult=1 m=1
* L=126.43: 29.40 kOhm, Q 1.1101 drawn, 1.3066 with the GBW
XR8  bp2  sum2 vss sky130_fd_pr__res_high_po W=1.41 L=126.43 mult=1 m=1
* L=113.77: same time constant on both inputs of Nf4
XR9  bp2  nip2 vss sky130_fd_pr__res_high_po W=1.41 L=113.77 mult=1 m=1
XR10 fb2  cm   vss sky130_fd_pr__res_high_po W=1.41 L=113.77 mult=1 m=1

* 30 x 30 units of 1.818 pF, three for each 5.454 pF
XC10 bp2  sum2 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC11 bp2  sum2 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC12 bp2  sum2 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC13 nip2 cm   sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC14 nip2 cm   sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC15 nip2 cm   sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC16 out  fb2  sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC17 out  fb2  sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC18 out  fb2  sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

.ends channel_filter

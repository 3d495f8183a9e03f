=====================================
towgain design notes
=====================================

Each note records a failure met while the first cut was designed: what failed, its cause and the fix. Figures before a fix come from ngspice runs of the first flat netlists at tt with the kit's combined models. Figures after it come from ``signoff sim signoff/towgain.toml BENCH`` at the corners named.

1. Fold and mirror nodes off their targets
==========================================

The first bias generator stacked a triode source replica (12.5/2) under a low-Vt cascode diode of 1.5/0.5 for vcp, and an nfet_01v8 diode of 0.5/0.5 over a triode mirror replica for vcn. The fold nodes sp_l and sp_r sat at 1.62 V, which left the PMOS sources 0.18 V of VSD, and the mirror drains sn_l and sn_r sat at 0.14 V. Both are below vdsat plus 50 mV. The cause was too little extra overdrive in the two diodes over the cascodes that they bias, since the triode replicas add only 65 mV to 90 mV. The fix is a longer and narrower diode in each stack (M7 of towgain_bias, low Vt 1/0.7, and M9, nfet_01v8 0.6/2). The openloop bench now gives sp_r near 1.50 V at tt and margins of 75 mV or more on the sources and 100 mV or more on the mirror at every corner.

2. Mirror currents short of the plan
====================================

With the vbp diode at a VSD of 1.2 V and the sources at 0.3 V, the PMOS sources carried 34.9 uA instead of 40 uA, and the 5 uA sinks of the bias carried 4.5 uA from a one-finger reference of 5 um. The causes were channel-length modulation between the diode and the sources, and the narrow-width effect between a 5 um finger and 2.5 um fingers. The vbp diode now sits under a cascode at the density of the fc cascodes (M3 of towgain_bias), so it works at the VSD of the sources, and the reference is two fingers of 2.5 um. The tail and M7 of towgain_out were trimmed to 32 uA and 200 uA at tt. The supply bench gives 344.7 uA at tt.

3. Auxiliary amplifiers below 4 GBW
===================================

In the first auxiliary amplifiers the mirrors had L = 2 um. boost_n crossed at 61 MHz against a main GBW of 19.2 MHz (3.2 GBW) and its loop had 62 deg of margin. The gate capacitance of the long mirror devices put a pole and zero near the crossing (estimated at 60 MHz in boost_n and 160 MHz in boost_p). The mirrors are now L = 0.5 um (nfet_01v8 1/0.5 in boost_p, pfet_01v8 4/0.5 in boost_n), which lets the MIM capacitors grow to 7 um and 6 um squares. The boost benches give ratios of 4.87 to 6.66 and loop margins of 67.2 deg to 76.2 deg over the five corners.

4. Cascode source difference above 1 mV at the slow corners
===========================================================

The design review asks for sn_r less sn_l under 1 mV. boost_n gives 1.31 mV at slow_cold and 1.27 mV at slow_hot, and under 0.7 mV at the other corners. The cause is the systematic offset of boost_n. Its output must sit at gn (1.08 V) while its own diode node dl sits at VDD less the VSG of its PMOS mirror (0.40 V at slow_cold, in an ngspice run of towgain_boost_n alone with its inputs at 0.27 V and its output held at 1.08 V), and its gain there is 54.6 dB. Two changes were tried and dropped.

- A low-Vt PMOS mirror (2/1) raised dl to within 0.42 V of gn, but its low output resistance took the gain to 35.5 dB to 47.4 dB, and the difference rose to 2.6 mV.
- Longer PMOS cascodes and mirrors (14/1 and 8/1) raised the gain to 59.6 dB and gave 1.08 mV, but the loop margin fell to 57.0 deg at fast_hot.

The first cut keeps the original sizes. The difference moves the current of the main mirror by its gds times 1.3 mV, which is under 20 uV at the input, so it is not a row of the specification. It stays recorded here and in the design review table.

5. Input noise above the stretch goal
=====================================

The noise bench gives 42.9 nV/rtHz (slow_cold) to 51.9 nV/rtHz (fast_hot) at 100 kHz, against a stretch goal of 20 nV/rtHz. A run of the noise deck at tt with .noise at 100 kHz alone lists the flicker noise of the input pair M1 and M2 (20.7 nV/rtHz each at the output) and of the mirror M9 and M10 (20.9 nV/rtHz each) as the largest terms. Their thermal parts are near 9.4 nV/rtHz each. Flicker noise falls with the square root of gate area, so these devices would need about 16 times their area to reach the goal, with the same rise in the gate capacitance on the fold and mirror nodes. The first cut keeps the areas of the offset budget. The row is a stretch row and gates nothing.

6. Boost bench read the main loop above its dominant pole
=========================================================

The first boost decks ran AC from 1 kHz. The main loop already has -90 deg there, because its dominant pole lies near 1 Hz, so the post script refused it as a loop that is not negative at its first point. The boost decks now start at 1 mHz, as openloop does.

7. xschem exit status 10
========================

xschem 3.4.7 exits with status 10 when a schematic has an opin port, even though it writes the netlist. The Makefile treats that as a failure, so every port of the generated schematics is an iopin.

=====================================
towgain design notes
=====================================

Each note records a failure met while towgain was designed and drawn: what failed, its cause and the fix. Notes 1 to 7 come from the first cut, whose figures before a fix come from ngspice runs of the first flat netlists at tt with the kit's combined models. Every other figure comes from ``signoff sim signoff/towgain.toml BENCH --corner CORNER``, one bench and one corner a run, on the schematic unless the note says that the three drawn cells were extracted.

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

The first cut keeps the original sizes. The difference moves the current of the main mirror by its gds times 1.3 mV, which is under 20 uV at the input, so it is not a row of the specification. With the three cells extracted, after the changes of notes 5 and 14, it is 1.12 mV at slow_cold and 1.19 mV at slow_hot. It stays recorded here, in the design review table and in signoff/pending.

5. Input noise above the stretch goal
=====================================

The first cut gave 42.9 nV/rtHz (slow_cold) to 51.9 nV/rtHz (fast_hot) at 100 kHz against the stretch goal of 20 nV/rtHz. A .noise run of the noise deck at tt at 100 kHz alone listed the flicker noise of the input pair M1 and M2 (20.6 nV/rtHz each at the output) and of the mirror M9 and M10 (19.0 nV/rtHz each) as the largest terms. Their thermal parts alone add up to about 19.8 nV/rtHz with those of the PMOS sources, so the goal can't be reached at the planned currents even with no flicker noise. Three attempts were made on the first stage before it was drawn. Each was run with openloop, boost_p, boost_n, psrr, step, noise, startup and supply at all five corners. The table gives the noise and the thinnest binding margins.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - noise at tt, worst (nV/rtHz)
     - thinnest binding figures
   * - 1
     - input pair 80/2 (four times the area, same W/L)
     - 39.2, 44.3 at fast_hot
     - pm_deg 65.9 at fast_hot, boost_p ugf_ratio 4.47 at slow_cold
   * - 2
     - attempt 1 and mirror 24/4 (four times the area, same W/L)
     - 30.3, 34.8 at fast_hot
     - pm_deg 57.9 at fast_hot, because the long mirror puts a pole-zero pair on dl near 40 MHz
   * - 3
     - more gm1 at the same current: input pair 120/2 (W/L 60, gm/ID from 20 to 22), mirror 24/4, and Cc from 2.7 pF to 3.3 pF so that the GBW, the phase margin and the auxiliary ratios stay where they were
     - 28.0, 32.5 at fast_hot
     - pm_deg 61.5 at fast_hot, ugbw_mhz 12.7 at slow_hot, settle_ns 393 at slow_hot

Every attempt kept every binding row at every corner. Attempt 3 gives the lowest noise and stands. An earlier form of it without the larger Cc (input pair 160/2) took the boost_p ugf_ratio to 3.97 at slow_cold and was dropped. The larger pair also lowers the offset sigma from 1.36 mV to 0.93 mV (30 seeds). With the three cells extracted the noise bench gives 28.0 nV/rtHz at tt and 32.3 nV/rtHz at fast_hot, so the stretch row stays missed and listed in signoff/pending with its best figure.

The kit's res_high_po is noisy in .noise. The noise row excludes the feedback network, so its units do not enter the figure (each 25 kOhm unit gives 20.4 nV/rtHz at 27 C). The amplifier's own resistors, R1 of towgain_bias and Rz of towgain_out, are inside the figure as simulated (note 19).

6. Boost bench read the main loop above its dominant pole
=========================================================

The first boost decks ran AC from 1 kHz. The main loop already has -90 deg there, because its dominant pole lies near 1 Hz, so the post script refused it as a loop that is not negative at its first point. The boost decks now start at 1 mHz, as openloop does.

7. xschem exit status 10
========================

xschem 3.4.7 exits with status 10 when a schematic has an opin port, even though it writes the netlist. The Makefile treats that as a failure, so every port is an iopin. It also exits with status 10 when a net has one connection only, which catches a wire that ends short of a pin on the drawn sheets.

8. Schematics with no topology
==============================

The first sheets were grids of unconnected devices with a net label on every pin, typed out by a script, so the circuit could not be read from them. Each sheet is now drawn as a schematic: current branches from the vdd rail down to the vss rail, matched pairs mirrored about the centre line, signals from left to right, and labels only on ports, the supply rails and the four bias rails. The generator and its test are gone. The netlists of the drawn sheets were checked against those of the generated sheets they replace by comparing their sorted device lines after joining continuation lines (``xschem -n`` on each sheet, then ``sort`` and ``diff``). All eight matched with no difference, the boost sheets after the finger change of note 9, before any other size changed.

9. Single-finger devices that cannot be drawn as ABBA
=====================================================

The boost_p pair (5/0.5) and mirror (1/0.5) and the boost_n mirror (4/0.5) were single fingers, so no common-centroid pattern could be drawn. Each is now two fingers of the same total width. On the schematic the boost_p ugf_ratio at slow_cold went from 4.87 to 4.85 and its smallest loop margin from 67.2 deg to 67.3 deg, and boost_n did not move.

10. Resistors and capacitors the kit does not draw
==================================================

Every res_high_po was 1 um wide, which no layout generator of the kit draws, and Cc was one MIM of 36.6 um square, over the 30 um that the kit draws. The network units and Rz are now 1.41 um wide and R1 of towgain_bias 0.69 um wide, with the lengths set in an ngspice run of the kit's models at tt so that each value stays within 0.05% (107.63 um for 25.07 kOhm, 6.085 um for 1.68 kOhm, 41.07 um for 19.87 kOhm). Cc is two MIM units of 28.5 um square, 3.28 pF at tt, the value that attempt 3 of note 5 asks.

11. Device reads that fail on an extracted cell
===============================================

The openloop deck printed vds less vdsat and gm through @m device names. A drawn cell is extracted with renumbered devices, so those reads fail. The deck now logs node voltages only (the source VSD, the mirror VDS, out1, gp, gn and both cascode margins), and the device reads moved to the headroom bench, which ``make headroom`` runs on the schematic into records/headroom.txt.

12. Post scripts that refused extracted cells
=============================================

The check that every leaf holds kit devices alone read only the netlist that signoff writes. For a configuration of one drawn cell that file holds that cell alone, and the other leaves stay in the deck, so every run was refused. An extracted cell also carries wiring capacitors, which the check called ideal elements. The check now reads both files, and it accepts capacitors only in a subcircuit that Magic extracted. tests/test_schematics.py holds both cases.

13. MIM spacing in the auxiliary cells
======================================

The first layouts of the auxiliary amplifiers failed capm.2b and capm.11 of the kit's rules, because the via stacks that take out to metal4 put metal3 within 1.2 um of the MIM's bottom plate. The stacks now stand 1.2 um off the bottom plate, which set the height of towgain_boost_n.

14. Auxiliary MIM smaller by its extracted wiring
=================================================

After the first extraction out carried 7.8 fF in towgain_boost_p and 6.5 fF in towgain_boost_n (the sum of the extracted capacitors on the net, including about 5 fF of fringe between the MIM's own plates and to the substrate). Each MIM was made smaller by that much so that the total on gp and gn stays as designed: 6.72 um square (94 fF) in towgain_boost_p and 5.73 um square (69 fF) in towgain_boost_n. The first smaller MIM in towgain_boost_p lost both its vdd tie and an out stub, because the generator places a MIM from its lower left corner. It now keeps its upper right corner and the lower stub follows its edge. ``make records/aux_ratio.txt`` gives ugf_ratio 5.14 (boost_p) and 5.60 (boost_n) at slow_cold with the three cells extracted.

15. End dummies beside a drain are not dropped
==============================================

The rows of the input pair end on drains. A dummy that shares such a strip, with its gate and outer strip on vss, is a device from sp_l or sp_r to vss, and LVS keeps it: ``make records/pair_dummies.txt`` builds that variant (tests/cases/pair_dummies_sharing_drains.patch) and ``signoff extract`` reports 9 nfet_01v8 in the layout against 7 in the schematic, with one extra source or drain on each of sp_l and sp_r. Every end dummy of towgain_fc therefore stands behind a diffusion break with all its terminals on its rail, and LVS drops all eight.

16. Fold node wiring and the boost_p margin
===========================================

In the first drawn towgain_fc each fold node carried 48.6 fF of extracted wiring, most of it metal1 along the pair's finger strips next to the inn and inp gate straps, and the boost_p loop margin fell to 56.9 deg at fast_cold in a run with only towgain_fc extracted. Metal1 now covers only the part of each strip that reaches its bus, which leaves 37 fF on each side and gave 58.0 deg in the same run. With all three cells extracted the smallest boost_p margin is 56.3 deg at fast_cold.

17. Split devices change the simulated current
==============================================

LVS merges a device drawn as several parallel parts, but each narrower part falls in another bin of the kit's models. Drawing the 4/2 tail of towgain_boost_p as two 2 um fingers lowered its current and cost 9% of the auxiliary unity-gain frequency in a run of the schematic netlist with the split, so the tail stays one finger. The splits kept in towgain_boost_p (M3 and M4 as two 6.25 um fingers, M5 and M6 as two 3.5 um fingers) moved the unity-gain frequency by 1% or less.

18. Planted boost_p fault missed by psrr at four corners
========================================================

With the larger first stage and Cc the planted fault (ref and reg of towgain_boost_p swapped in towgain_amp) failed psrr at fast_cold only: its psrr figures were 40.5 dB to 42.7 dB at the other corners (``signoff sim`` of openloop and psrr on a patched copy, with the three cells extracted). The positive PMOS boosting loop latches with the cascode fully on there, and the amplifier goes on working without that boost, at 69.7 dB to 73.2 dB of DC gain or with no gain figure at all. The rejection at 100 kHz depends on the GBW, which hardly moves, so psrr no longer sees the slip. The fault is now aimed at dc_gain of openloop, which it fails at every corner.

19. Poly resistor noise read as missing
=======================================

The noise notes first said that the kit's res_high_po models set isnoisy=0, so that .noise would leave out every poly resistor. In the combined models that ngspice reads, the isnoisy lines are commented out, and one W=1.41 um, L=107.63 um unit (25.07 kOhm at tt) gives 20.4 nV/rtHz in .noise, which is 4kTR (a .noise deck of that unit alone at tt, not committed). The earlier check, which put ideal resistors in place of R1 and Rz and saw the figure move by 30 pV/rtHz at most, therefore compared two noisy resistors of the same value. The noise figures are unchanged, because the bench already simulated the kit's noisy resistors. Only the text was corrected.

20. Model fit that moved the second pole into C1
================================================

The first fit required the model to meet the crossing within 2% and the phase margin within 2 deg, and it stopped at tt, because the nearest pair gave 14.9 MHz and 70.9 deg against 15.8 MHz and 70.3 deg. With the bound relaxed to 20% and 5 deg, because the one correction of gm1 closes the crossing afterwards, the fit of gm2 and C1 to the transistors' crossing and phase margin at tt ended at C1 = 5.48 pF and gm2 = 3.85 mS. The model has no boosting doublets, so with the physical gm2 and a C1 near 0.3 pF its nulling zero leaves a phase margin above 90 deg. The fit made up the missing phase with a second pole built from C1. That model slewed at 8.24 V/us against 8.98 V/us (``signoff sim signoff/towgain.toml model --corner tt``), and in a copy of the step deck with the model in place of towgain_amp, not committed, it settled in 413 ns against the transistors' 370 ns. C1 is now held under Cc / 4, which is near the gate capacitance of M6 with its wire, and itail is corrected once from the model's own overload step, as gm1 is from its crossing. The model bench gives C1 = 0.82 pF, gm2 = 1.66 mS, rising slews of 8.98 V/us on both and a GBW error of 1.7% at tt (``signoff sim signoff/towgain.toml model --corner tt``).

21. Tian probe on a model with ideal inputs
===========================================

The model's openloop run failed with "the probe runs hold a zero that no loop gives". The model's inputs draw no current, so the current run of the Tian probe gives zero current everywhere and the current gain is infinite. The model bench now takes the loop gain from the voltage run alone when the probe current is zero throughout, which is the limit of the Tian formula for an infinite current gain.

22. Model ignored as an unknown type
====================================

With the compiled model loaded by an ``osdi`` line in the run folder's .spiceinit, ngspice read the .model card of the fit as an unknown type and stopped on the instance. Each model deck now loads it with ``pre_osdi`` in a .control block ahead of the circuit.

23. Two-tone filter run started latched
=======================================

With abstol = 1e-14, as the step bench uses, the operating point of the filter failed in both gmin stepping and source stepping. ngspice still reported the transient operating point as found, with the band-pass node of the first section at 0.064 V (filter/filter_two_tone.sp at tt on a provisional parameter set, before the model bench existed), and the transient started from that state. The exact cause was not isolated. The two-tone deck now keeps the default abstol with reltol = 1e-6 and vntol = 1e-9, and the AC record refuses a figure when out rests more than 50 mV from vcm.

24. Filter predistortion to first order fell short
==================================================

The first filter values corrected f0 and Q to first order in 1 / (2 pi GBW R C), which is about 0.4 at 17.5 MHz and not small. That left 0.26 dB of passband error in a linear analysis of the sections with the amplifier taken as GBW / f (a calculation that is not committed). The values now come from the exact fourth-order section equation of filter/design.rst, solved numerically, and the model alone gives 0.026 dB at tt (``make filter``, records/filter_ac_tt.csv).

25. Filter record window short by one step
==========================================

The first two-tone record refused its own run, because ngspice saves from its first step after tstart (20.0015 us), so the 2 ms window lacked 1.5 ns. The deck now saves from 19 us, and the script takes the window back from the end of the run.


26. Series reference switch starved at slow_cold
================================================

The first series switch between the ibias pin and the reference, M11 of towgain_bias, was an nfet_01v8 of 4/0.5. Its gate sits at vdd and its source at the reference node, about 0.78 V at slow_cold, so with body effect it had almost no overdrive at 1.62 V and -40 C. The pin rose to 1.51 V to push the 10 uA through it, 0.11 V under the rail, which leaves a real reference no room, and the wake-up took 0.98 us (``signoff sim signoff/towgain.toml powerdown wakeup --corner slow_cold --schematic``). M11 is now an nfet_01v8_lvt of the same size. The pin sits at 0.82 V at slow_cold and 0.71 V to 0.76 V at the other corners, the wake-up takes 0.67 us there, and the power-down current stays under 0.5 nA at every corner in the same runs.

27. Power-down pins under the minimum metal1 area
=================================================

The pdb pin of towgain_boost_p and the pd pin of towgain_boost_n were first the metal1 pad of one contact on the switch's gate, 0.067 um2, and both DRC decks reported met1.6 (minimum area 0.083 um2) in ``signoff run signoff/towgain_boost_p.toml`` and ``signoff run signoff/towgain_boost_n.toml``. Each pad is now 0.5 um by 0.26 um (boost_p) or 0.4 um by 0.23 um (boost_n), and both runs pass.

28. Unjoined gate bar in towgain_out
====================================

At L = 0.25 um the kit's generator puts the gate contacts of M6 on alternate ends of its 20 fingers. The first layout joined the upper ends with a poly bar that only touched them, and ``signoff extract signoff/towgain_out.toml towgain_out`` found three pfet_01v8 in the layout against two in the schematic, with the bar a gate net of its own. The bar now overlaps every finger, 0.095 um clear of the diffusion, and LVS matches.

29. Planted Cc fault left on the sheet alone
============================================

Once towgain_out was drawn, the planted fault that doubles Cc no longer applied, because the sheet had moved under it. Applied to the sheet alone it would not have reached any simulation either, because signoff/towgain.toml now simulates the extracted layout, and LVS would have refused the cell. tests/faults/cc_twice_area.patch now draws the two extra MIM units in layout/towgain_out.tcl as well as in the sheet. In a patched copy, ``signoff sim signoff/towgain.toml model --corner slow_hot,tt`` gives a model GBW of 6.64 MHz and 8.38 MHz, both under the 10 MHz of model_ugbw.

30. Power-down current printed without its prefix
=================================================

The power-down bench first printed pd_current_ua, about 0.0005 uA at fast_hot, and ``signoff run signoff/towgain.toml`` refused it as a figure that seems to lack its unit's prefix. The bench now prints the current in nA, and the row holds it to 1000 nA, which is the 1 uA of the plan.

31. Supply paths in power-down
==============================

Every DC path from vdd or the ibias pin to vss or an input pin of the gain-of-4 stage was listed from the netlists by ``python3 -m towgain.paths`` (``make records/powerdown_paths.txt``, first on the sheets and then with the six leaves extracted). With pd high the switches hold pdb, vbn, vcn and gn at vss and vbp, vcp, gp and out1 at vdd, so an NMOS gated by the first group and a PMOS gated by the second are off. The netlists of the sheets hold 38 paths, each through at least one such device. tests/test_paths.py runs the same check on the built sheets in every test run. The table groups the paths by block.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - paths
     - devices held off
   * - towgain_bias: ibias through M11 to M1, and through M11, R1 and the vbn clamp M16
     - M11 (pdb), and M1 (vbn) on the first
   * - towgain_bias: the vbp stack M4, M3, M2 and the vbp clamp M14 into M2
     - M4 (vbp), M3 (vcp), M2 (vbn)
   * - towgain_bias: the vcp stack M6, M7, M5 and the vcp clamp M15 into M5
     - M6 (vbp), M7 (vcp), M5 (vbn)
   * - towgain_bias: the vcn stack M8, M9, M10 and M8 into the vcn clamp M17
     - M8 (vbp), and M9 (vcn) and M10 (vbn) on the stack
   * - towgain_bias: the inverter M12, M13
     - M12 (pd)
   * - towgain_fc: sources M3, M4, cascodes M5, M6, M7, M8, mirror M9, M10, pair M1, M2 and tail M0, in every combination (six paths)
     - M3, M4 (vbp) on every one, and M5 (vcp), M6 (gp), M7 (vcn), M8 (gn) or M0 (vbn) on each
   * - towgain_out pull-up M8 into out1, then M8 of towgain_fc to the mirror, or M6 of towgain_fc through the pair to the tail or the other cascodes
     - M8 of towgain_fc (gn), or M6 of towgain_fc (gp) with M0, M5 or M7
   * - towgain_boost_p: sources M3, M4, cascodes M5 to M8, mirror M9, M10, pair and tail (six paths)
     - M3, M4 (vbp), with M5, M6 (vcp), M7, M8 (vcn) or M0 (vbn)
   * - towgain_boost_p pull-up M11 into gp, then M8 to the mirror, or M6 through the pair
     - M8 (vcn), or M6 (vcp) with M0, M5 or M7
   * - towgain_boost_n: mirror M9, M10 through the cascodes M7, M8 and M5, M6 to the sinks M3, M4, directly or across the pair (four paths)
     - M7, M8 (vcp), M5, M6 (vcn), M3, M4 (vbn)
   * - towgain_boost_n: M9 or M10 through the cascodes into gn and the pull-down M11 (two paths)
     - M7 or M8 (vcp), and M5, M6 (vcn) on the first
   * - towgain_boost_n: tail M0 through the pair to the sinks or into gn (three paths)
     - M0 (vbp), with M3, M4 or M6
   * - towgain_out: M6 into out, then M7 to vss or the feedback network to in
     - M6 (out1), and M7 (vbn)

The nodes that nothing holds (tail, sp_l, sp_r, sn_l, sn_r, dl and the inner nodes of the auxiliary amplifiers) therefore set no current, whatever gmin or the length of the power-down leaves on them.

32. ibias pin above the rail during the supply ramp
====================================================

With pd at vss the only series switch between the ibias pin and the reference was M11 of towgain_bias, whose gate pdb turns it on only once vdd reaches 1.27 V to 1.44 V. Until then the startup bench's ideal 10 uA source drove the open pin to 4.91 V at tt, 0.11 us into the ramp at a vdd of 0.20 V, and the start-up took 0.33 us at tt (the startup deck of ``signoff sim signoff/towgain.toml startup --corner tt`` rerun by hand with v(bias) saved, not committed). M18, a pfet_01v8 of 4/0.5 in parallel with M11 with its gate on pd and its bulk on vdd, conducts once the pin is above |Vtp|. The pin now peaks at 1.14 V at tt and 1.28 V at slow_cold, and the startup bench prints that peak as pin_max_v. The start-up takes 0.15 us to 0.21 us and the power-down current stays between 0.069 nA and 0.545 nA over the five corners, with the leaves of that time extracted (``signoff sim signoff/towgain.toml startup powerdown --corner tt,slow_cold,slow_hot,fast_cold,fast_hot``). A pfet_01v8_lvt of the same size took the power-down current to 94.3 nA at fast_hot in the same deck, so the regular device was kept.

33. R1 of towgain_bias off its value when split in six
=======================================================

R1 was first folded into six segments of 0.69/5.915, 19.87 kOhm at tt in a deck of the kit's models. The generator centres each resistor body on the 0.005 um grid and drew them 5.92 um long, which puts R1 0.074% high, over the 0.05% of note 10. R1 is now five segments of 0.69/7.32, drawn as typed, which give 19.866 kOhm at tt (0.012% low). The end resistance of each segment has no temperature coefficient, so at slow_cold and fast_hot the five segments differ from one 41.07 um resistor by +0.15% and -0.09%.

34. Metal3 notch in towgain_bias after the shared via pads
===========================================================

Once the via procedures of the six cell scripts were moved into layout/helpers.tcl, the via2 of the pdb stack on the gate of M11 drew a 0.50 um metal3 pad where towgain_bias had drawn 0.38 um by 0.33 um. The pad stuck out of the 0.38 um metal3 drop to the pdb strap, and both decks of ``signoff run signoff/towgain_bias.toml --only drc`` reported metal3 spacing under 0.3 um at the notches (m3.2 in KLayout's deck, met3.2 six times in Magic's). The drop was widened to the pad. The cell has since been redrawn.

35. Input noise with the first stage re-split
=============================================

The noise row was missed at 28.0 nV/rtHz at tt with the currents of the first plan. ``make noise`` lists each device's thermal and flicker part at 100 kHz, referred to the input. At tt the mirror M9 and M10 gave 18.5 nV/rtHz, the pair 17.4 and the sources 11.0 (records/noise_budget_first_plan.txt). Their gm grows with their current as gm1 does, so each part falls only as 1 / tail current, and the pair's flicker part falls only with its area. Three attempts moved about 40 uA of the output stage's current and some area into the first stage. Each was run with openloop, boost_p, boost_n, psrr, step, noise, startup and supply at the five corners on the schematic (``signoff sim signoff/towgain.toml BENCH --corner CORNER --schematic``). Every attempt has the tail at 72 uA (M0 34.2/2), the sources at 80 uA (100/2), the cascodes widened with their 44 uA (55/0.5 and 11/0.5), M6 at 300/0.25 with 155 uA, and Cc at 7.2 pF.

.. list-table::
   :header-rows: 1

   * - attempt
     - pair, mirror, Rz
     - noise at tt, slow_hot, fast_hot (nV/rtHz)
     - what decided it
   * - 1
     - 240/2, 44/4, 1.41/3.6
     - 18.3, 20.8, 21.1
     - Settling went from 370 ns to 661 ns to 689 ns with a ringing at about 3 MHz. The pair's gate capacitance, twice the area of before, sits on the sum node behind Rin || Rf = 20 kOhm and puts a pole near the crossing of the gain-of-4 loop. With the pair back at 120/2 in the same circuit, settling returned to 339 ns at tt. Dropped.
   * - 2
     - 240/1, 44/5, 1.41/4.5
     - 18.98, 21.2, 21.4
     - The pair keeps the area of before (240 um2 a side), so the sum node is unchanged. Every binding row is met at every corner, with a phase margin of 61.5 deg at fast_hot, boost loop margins of 57.8 deg or more, ratios of 5.32 or more and settling of 368 ns or less. Kept.
   * - 3
     - 240/1.5, 44/5, 1.41/4.5
     - 17.9, 20.2, 20.5
     - Still above 20 nV/rtHz at both hot corners, for settling of 500 ns at tt and 566 ns at slow_hot. Dropped.

The pair's flicker part stays at 12.2 nV/rtHz at tt for any pair of 240 um2 a side, because it goes as 1/area alone, and a larger area costs settling through the sum node as attempt 1 showed. A sweep at tt of the pair (120/2, 160/2, 180/2, 200/1.5 and 240/1) gave 21.4, 20.0, 19.4, 19.4 and 19.7 nV/rtHz with settling of 339, 475, 515, 453 and 350 ns, and a sweep of the mirror at 44/4, 60/4, 56/5 and 44/6 gave 19.7, 19.8, 19.1 and 18.5 nV/rtHz, the last with 66 deg of phase margin at tt, which the dl doublet of note 5 costs. Attempt 2 stands, with the Rz of the final circuit (note 37) and the aux MIMs trimmed for the wider cascodes: the noise row is met at tt and missed at slow_hot and fast_hot, and it stays in signoff/pending with the figures of the release run and records/noise_budget.txt as its reason.

The auxiliary MIMs were trimmed by the cgg of the wider cascodes (41 fF on gp, 12 fF on gn), to 5.40 um and 5.14 um square. In circuit the cascode's gate is bootstrapped by its source, so the auxiliary amplifiers lost only 6% and 3.5% of their unity-gain frequency to the wider cascodes, and the trimmed MIMs make them faster than before. The ratios rose to 5.3 or more at slow_cold and the boost_p loop margin fell by about 2 deg, both within their rows (``make records/aux_ratio.txt``).

36. Output swing during the wake-up
===================================

In the power-down design, out fell from 1.0 V to between 8 mV and 220 mV for about 0.3 us in both starts of the wakeup bench, because vbn turned the sink M7 on while out1 was still near vdd. Three attempts ordered the release by levels. Each was run with ``signoff sim signoff/towgain.toml wakeup --corner CORNER --schematic``, and wake_swing_mv is the largest distance of out from vcm between pd falling and the end of either wake-up.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - wake_swing_mv
     - why
   * - 1
     - M7 biased from vbo, a copy of the vbp stack into a diode at the density of M1, so it conducts only as the PMOS sources do
     - 927 at tt
     - out1 stays near vdd until towgain_boost_n has raised gn, about 0.15 us after vbp has settled, and M7 pulls out down in that time.
   * - 2
     - M7 behind a switch M10, released by a latch en that sets when a copy of M6 (M11) conducts and that pd clears, with a 3 uA sink on vbo to pull out down when it wakes above vcm
     - 390 at tt, 470 at slow_cold, 592 at fast_hot
     - While out1 falls from vdd to where M6 conducts, Cc drags out down by that step times Cc / (Cc + CL), 0.42 with the 7.2 pF of note 35, and the tail on vbn pulls out1 down through the PMOS cascode before the sources are biased, which sets the latch early.
   * - 3
     - attempt 2, with the tail of towgain_fc on vbo, a switch in series with Rz (M19, M20) that the latch closes, and Cc cleared to out in power-down (M21)
     - 70 at tt, 315 at slow_cold, 164 at slow_hot, 31 at fast_cold, 279 at fast_hot
     - out1 falls without Cc and M6 conducts before Cc is joined. When the latch closes the switch, out1 jumps to Cc's plate, which rests at out (1.0 V), while out1 works at 0.55 V (slow_cold) to 1.25 V (fast_hot). The loop then moves out1 by the difference, and Cc carries most of that step to out.

Attempt 3 stands. The wake-up takes 0.60 us to 0.77 us on the schematic, within the 2 us of the wakeup row, and pd_current stays under 1 uA (note 39). wake_swing is met at tt, slow_hot and fast_cold and missed at slow_cold and fast_hot. A smaller error needs Cc's plate parked at the working level of out1, about vdd less the VSG of M6 at its current, and the stage has no current in power-down from which to make that level. The row stays in signoff/pending with its figures, and records/wake_swing_attempt_1.txt to records/wake_swing_attempt_3.txt hold the runs.

37. Output sink on vbo lowered the phase margin
===============================================

In a first form of attempt 2 of note 36, M7 itself took its gate from vbo. The phase margin at tt fell from 74.3 deg to 67.9 deg and settling rose from 344 ns to 504 ns with a ringing (``signoff sim signoff/towgain.toml openloop step --corner tt --schematic``). vbo is the diode M21 of towgain_bias at 5 uA, about 13 kOhm, and M7's gate capacitance and its Miller capacitance from out put a pole near the crossing there. M7 went back to vbn, and vbo drives only the tail of towgain_fc and the 3 uA hold-down sink M9, whose release its level orders.

38. Latch with a second operating point
=======================================

With a sink of 0.19 uA on en from vbo (M12, 0.42/10) and a copy of M6 at 16/0.25, the operating point of the supply bench held en at 0.42 V and the output stage at the hold-down sink's 2.6 uA, and the supply bench read 232 uA (``signoff sim signoff/towgain.toml supply --corner tt --schematic``). The copy's current at that sink level only matched M12's. M12 was removed, so nothing pulls en down but pd, and the copy is 40/0.25, so en rises as soon as M6 conducts. The operating point now always has en at vdd.

39. Rz switch on-resistance and leakage
=======================================

The switch in series with Rz sits at out1, 0.55 V to 1.25 V. A transmission gate of regular devices (20/0.15 and 40/0.15) left so little gate drive at slow_hot (out1 0.81 V, vdd 1.62 V) that Rz rose and the unity-gain frequency went from 15.0 MHz to 20.7 MHz, which took the boost_p ratio to 4.59 there. Wider regular devices at L = 0.25 made it worse (24.2 MHz, ratio 3.91), and an nfet alone of 50/0.25 lost its gate drive at fast_hot to body effect and left a phase margin of 0.2 deg (``signoff sim signoff/towgain.toml openloop boost_p --corner tt,slow_cold,slow_hot,fast_hot --schematic``). Low-Vt devices at L = 0.15 and 0.35 worked but leaked 1814 nA at fast_hot in power-down (``signoff sim signoff/towgain.toml powerdown --corner fast_hot --schematic``). The switch is now nfet_01v8_lvt 20/0.5 with pfet_01v8_lvt 40/0.5: the unity-gain frequency is 14.9 MHz at slow_hot and the leakage 323 nA at fast_hot, under the 1000 nA of pd_current. R1 was shortened from 4.5 um to 4.1 um for the switch's resistance.

40. Fold node wiring of the redrawn towgain_fc
==============================================

The re-split first stage has a source row of twenty 10/2 fingers and pair rows of 24 fingers of 10/1, so the fold nodes sp_l and sp_r run over more strips than in the cell of note 16. In the first redrawn cell sp_r carried 49.4 fF of extracted wiring (``signoff extract signoff/towgain_fc.toml towgain_fc`` on that drawing, not committed), against 37 fF in the cell before, and boost_p's loop margin is the row that this load spends. As in note 16, the signal strips of the sources, the cascodes, the mirror and the pair now get no metal1 from the generator and take one contact where each meets its bus. The extracted cell gives 46.3 fF on sp_l and 44.8 fF on sp_r (the sum of the capacitors on each net in build/extracted/towgain_fc.spice, written by ``signoff extract signoff/towgain.toml`` in ``make records/powerdown_paths.txt``), and the smallest boost_p loop margin with the six leaves extracted is 55.2 deg at slow_cold (``signoff run signoff/towgain.toml --release``).

41. Planted Cc fault caught at one corner
=========================================

With Cc at 7.2 pF, the planted fault that draws Cc at twice its area (eight 29.8 um units, tests/faults/cc_twice_area.patch) lowers the transistors' unity-gain bandwidth to 8.27 MHz at fast_hot and 9.71 MHz at slow_hot (``signoff sim signoff/towgain.toml openloop --corner fast_hot,slow_hot`` on a patched copy, not committed), and the refitted model's to 8.28 MHz at fast_hot and above 10 MHz at the other four corners. The fault is still aimed at model_ugbw, which it fails at fast_hot in the faults check of ``signoff run signoff/towgain.toml --release``. With the first plan's 3.3 pF the same slip failed model_ugbw at three corners, because the GBW of the re-split stage has more margin over the 10 MHz row.

42. Wake-up latch set early with fast transistors at 1.62 V
===========================================================

``make crossings`` gives wake_swing 816 mV with fast transistors at 85 C on 1.62 V (records/crossings.txt), with out down to 0.25 V about 0.3 us after pd falls (``signoff sim bench/crossings.toml wakeup --corner ff_hot_low``, read from its wakeup.raw). When pd falls, gp and vcp fall from vdd to their working levels within 0.1 us, and through the gate capacitance of the wide low-Vt PMOS cascodes they pull out1 from 1.62 V to about 1.0 V while vbo, and with it the tail, is still at vss. At 1.62 V with fast transistors that is enough for M6 and its copy M11 to conduct, so the latch releases M7 and joins Cc before the first stage is biased. The PMOS sources then pull out1 back up, M6 turns off and M7 pulls out down until vbo has come up. The release is ordered by out1's level alone, and out1's level does not show that the first stage is biased. A fix needs the latch to wait for vbo as well, for example through a pair of inverters from vbo that gate the set path or the pull-up M8; it was not made here, because wake_swing is already missed at two corners for the reason of note 36 and stands in signoff/pending. The pending row gives this figure.

43. Leaf devices of one name read twice into the macro
======================================================

The macro reads the six leaf GDS files into one Magic session. Read plainly, four device cells came in twice (``Warning: cell ... already existed before reading GDS``): sky130_fd_pr__nfet_01v8_KPH668 and sky130_fd_pr__pfet_01v8_LE7UR5 in towgain_bias and towgain_out, sky130_fd_pr__pfet_01v8_57NY7H in towgain_bias and towgain_boost_p, and sky130_fd_pr__nfet_01v8_3MWVXL in towgain_boost_p and towgain_boost_n. The kit names a generated device after a hash of its parameter values alone, so the cells of one name hold the same shapes today, but two different devices can hash alike and the later leaf would then be drawn with the first leaf's device. Flattening the devices on read (``gds flatglob sky130_fd_pr__*``) was not enough by itself: the four cells already in memory stayed instances of the first copy, and each flattened MIM left its boundary behind as the leaf's FIXED_BBOX, so that a placement by the cell's lower left corner put towgain_boost_n 8.66 um left of and 3.63 um below its origin. layout/towgain_g4.tcl now reads each leaf with its devices flattened, deletes the emptied device cells before the next leaf is read and clears FIXED_BBOX, so every leaf is one flat cell of its own shapes.

44. Metal1 spacing at the macro's supply joins
==============================================

The first macro failed DRC with one m1.2 and three m1.3ab errors in KLayout's deck and five met1.2 and twelve met1.3b errors in Magic (``signoff run signoff/towgain_g4.toml --only drc``). The vss trunk beside towgain_boost_n started 0.1 um right of the end of its vss rail, next to the source strip of the pd pull-down, which is vss too but still needs 0.14 um. The vdd joins of towgain_boost_p and towgain_bias were bars as wide as the cells, which merged with the top rail into metal1 over 3 um wide, and such metal needs 0.28 um to other metal1, while the gate pads of towgain_boost_p sit 0.17 um under its vdd strap. The trunk now overlaps the whole rail and each cell reaches the rail on three narrow stubs.

45. Fold node probes of the step bench on the flat macro
========================================================

The first ``signoff run signoff/towgain_g4.toml`` gave no settling figure at any corner: ``plot 'Transient Analysis' has no vector v(xdut.xamp.sp_l); it has ... v(xdut.xamp_sp_l), v(xdut.xamp_sp_r)``. The flat extraction names the nets of towgain_amp xamp_sp_l and so on, and the deck's probes of the fold nodes come back under those names, while the post script looks for the hierarchical ones. The macro's configuration passes the flat names to the post script (``--fold-l xdut.xamp_sp_l --fold-r xdut.xamp_sp_r``), and the deck is unchanged for the other configurations.

46. Leaves listed beside the macro broke the step bench
=======================================================

DR19 needs a command bench that reads each inter-cell net from the macro's flat extraction and from the leaves' own. With the six leaves listed as further cells of signoff/towgain_g4.toml, each with build/xschem/CELL.spice as its schematic, drc, lvs and pex passed on all seven cells, and a command bench whose ``cell`` lists all seven found the macro's flat extraction and the six leaves' own in $SIGNOFF_NETLIST (one with ``cell = "towgain_g4"`` alone found the macro only). The step deck then failed at every corner (``step: cannot read the run: the netlist has no subcircuit towgain_bias``): signoff drops the deck's copies of listed cells but hands a bench of towgain_g4 the macro alone, and the post script checks that every leaf is present and made of kit devices. A deck bench whose ``cell`` lists the leaves is refused (``the deck of bench step does not instantiate towgain_bias ...``). The check of the post scripts (towgain/run.py) now takes an extracted towgain_g4 as holding every leaf and requires it to be made of kit devices and wiring capacitors alone, so the leaves are listed and the wiring bench of signoff/towgain_g4.toml runs towgain/wireloads.py on the seven extractions in CI. ``make records/wire_loads.txt`` records the same comparison from ``signoff extract``.

47. Phase margin of the low-power mode with the planned Rz segment
===========================================================

With lp high every branch runs at half its current and gm6 falls by about 0.65, so the zero of Rz and Cc moves up while the second pole moves down. The planned segment of about 0.55 Rz (res_high_po 1.41/2.3, 794 Ohm) gave a phase margin of 56.2 deg at fast_hot with lp high, 1.2 deg over the limit of lp_phase_margin, and 68.4 deg at tt (``signoff sim signoff/towgain.toml openloop --corner CORNER --schematic --at lp=1``). Rz at full power is R1 (1.20 kOhm) with the on-resistance of two transmission gates, 145 Ohm to 590 Ohm each over the corners and out1's level (operating points of the resistors and of one gate alone with the kit's models at tt, ss and ff, run by hand and not committed), so a segment of 0.55 of R1 alone falls short of the 1.55 times that the half-current gm6 asks for. R2 is now 1.41/3.5 (1.06 kOhm at tt in the same kind of operating point): the margin with lp high is 59.3 deg at fast_hot and 71.8 deg at tt, and lp_settling stays under 880 ns at every corner. The second gate across R2 is in series with Rz at full power. With R1 kept at 4.1 um it raised the full-power unity-gain frequency at slow_cold to 24.3 MHz, where the largest over the five corners had been 21.7 MHz, and took the auxiliary ratios there from 5.22 and 5.39 to 4.65 and 4.82 with the six leaves extracted (``signoff run signoff/towgain.toml --release``), because the gate's on-resistance was added to Rz rather than counted in it. R1 is now 3.6 um, shorter by about the gate's resistance: the ratios at slow_cold are 5.16 and 5.32, the full-power margin at fast_hot 60.2 deg and the margin with lp high 59.1 deg there (``signoff sim signoff/towgain.toml openloop boost_p boost_n --corner CORNER``, each at lp low and high, with the six leaves extracted).

48. Wake-up with Cc precharged to out1's working level
======================================================

Note 36 left wake_swing missed at slow_cold (335 mV) and fast_hot (273 mV), and note 42 gave 816 mV with fast transistors at 85 C on 1.62 V. With lp high the same wake-up gave 315 mV at slow_cold and 369 mV at fast_hot (``signoff sim signoff/towgain.toml wakeup --corner CORNER --schematic --at lp=1``). Out moves because Cc, cleared to out in power-down, must end charged to out1's working level less vcm, and that charge comes from the load while nothing holds out. Four forms were run on the schematic with ``signoff sim signoff/towgain.toml wakeup --corner CORNER --schematic`` at lp low and high, and at the crossing with ``signoff sim bench/crossings.toml wakeup --corner ff_hot_low --schematic``.

.. list-table::
   :header-rows: 1

   * - form
     - change
     - wake_swing_mv, lp low / high
     - why
   * - a
     - out1 held at vdd by a second pull-up until vbo passes the threshold of a skewed inverter (the fix of note 42), the latch as in note 36
     - 65 / 57 at tt, 314 / 313 at slow_cold, 234 / 262 at fast_hot, 495 / 430 at ff_hot_low
     - At fast_hot the cascode gates no longer pull out1 into M6's conduction before the tail is biased, but the step at the join of Cc stays.
   * - b
     - en from vbo through the skewed inverter, the latch and the copy of M6 removed. Until en, a NOR of pd and en (pre) joins Cc's plate to a replica of M6 at its current density (20/0.25 on 10 uA from vbn) and out to cm, each through a low-Vt transmission gate
     - 109 / 89 at tt, 125 / 104 at slow_cold, 907 / 912 at fast_hot
     - Cc now takes its charge from cm. At fast_hot out1 is free before vbo is up, the cascode gates pull it down, and M6 drives out to 1.9 V through the switch to cm.
   * - c
     - b with out1 held at vdd while pre is high (M30, gate preb)
     - 126 or less at the five corners, 273 / 237 at ff_hot_low
     - At ff_hot_low the first start begins with Cc's plate near 1.5 V, and 10 uA does not bring it to the replica's level before vbo is up.
   * - d
     - c with the replica at 40/0.25 on 20 uA (M31 and M32), which runs only while pre is high (M43)
     - 117 / 99 at tt, 89 / 84 at slow_cold, 108 / 89 at slow_hot, 128 / 128 at fast_cold, 92 / 66 at fast_hot, 117 / 91 at ff_hot_low
     - stands

Form d stands. When en rises, out1 joins a plate already at its working level, so M6 takes its current at once and the sink is released with it. The rest of the swing is the charge that out1's own capacitance, at vdd until then, shares with Cc. The wake-up takes 0.65 us to 0.72 us at full power and 0.92 us to 1.20 us with lp high, the replica adds nothing to the supply current once en is high (366.9 uA at tt, ``signoff sim signoff/towgain.toml supply --corner tt --schematic``), and pd_current is unchanged (323 nA at fast_hot, ``signoff sim signoff/towgain.toml powerdown --corner fast_hot --schematic``). The release is ordered by vbo's level, which shows that the first stage is biased, and the cm pin takes the precharge current for about 0.5 us after pd falls.

49. Overload transient of the model bench with lp tied straight to vdd
======================================================================

With lp tied directly to a source at vdd, the overload transient of the model bench stopped at its end time with ``Timestep too small ... trouble with node vlp#branch``, with lp high only. The model's blend of the two parameter sets loads lp through its tanh, and a voltage source on that node alone gave the solver a branch with nothing to limit it. The model decks now feed lp through 100 Ohm, as they feed pd.

50. Rz of the model fitted with the lp segment in series
========================================================

The model bench measures Cc and Rz of towgain_out on their own, with the switch in series with Rz closed. Once R2 was added, the measurement left R2 in series at full power as well, so the full-power model would have carried the low-power Rz. The bench now closes the switches across R2 at full power and opens them with lp high, and refuses a towgain_out that has no such switch. The fitted Rz is 1.47 kOhm at full power and 2.36 kOhm with lp high at tt (``signoff sim signoff/towgain.toml model --corner tt --schematic``).

51. Precharge devices beside R1 and Cc in towgain_out
=====================================================

The first drawing of the precharge devices failed DRC in both decks (``signoff run signoff/towgain_out.toml --only drc``). The N+ diffusion of the plate switch M39 sat 0.32 um from the rpm layer of R1, where Magic needs 0.525 um (rpm.3 + rpm.6 + nsd.5a). The via stacks that took mid from M40 and preb to the M40 gate had metal3 pads within 1.2 um of the bottom plate sheet and 1.34 um of the MIM (capm.2b_a, capm.11), and the preb pad was 0.35 um from the sheet, which is wider than 3 um and needs 0.4 um (m3.3cd, met3.3d). M41, M43 and M39 moved 0.25 um left, mid now steps on metal2 from the M40 strip to a via stack 0.7 um further from the plate, and the preb stack sits at the left end of the M40 gate. A metal3 width error at the joint of that stack with the preb drop was closed by running the drop through the pad.

52. Curves and records from runs that hold both modes
=====================================================

Once the rows of the low-power mode carried ``at = {lp = 1}``, every ``signoff sim`` of a bench with such a row also ran it with lp high, in a folder of its own (tt_lp_1 beside tt). ``make curves`` then drew no full-power curve (``curves: no openloop plot: build/curves/openloop/spec/openloop: 2 runs at tt (tt, tt_lp_1)``), and the run of openloop with ``--at lp=1`` for the curve of the mode exited 1, because it judged the full-power ugbw row at lp high too (8.35 MHz against 10 MHz). towgain/curves.py now takes the corner's own folder where both are present, and make ignores the exit status of the lp run, whose folder towgain.curves reads and checks. The records of ``make records`` keep the lp runs that their benches now make. In records/overload_step.txt the 300 mV overload with lp high gives no settling figure at slow_cold (``step: no figure: settling after 2.5 us: the trace ends outside its settling band``), because the halved slew does not finish the 1.2 V output step within the step deck's window; no row asks for it.

53. Net names and table inputs lost in the low-power work
=========================================================

Three slips stopped a build while the mode and the new wake-up went in. When the latch of towgain_out was removed, xschem exited 10 with ``Error: undriven node: en``: the label that named en sat on the wire to the removed M11, so the drains of the new inverter M28 and M29 formed an unnamed net and en kept only gates. A label on the en wire beside M15 and M16 names it again. In the first drawing of the new devices, the extraction of towgain_out gave en in three pieces, because the rewrite of that section dropped the local interconnect that joins the M15 and M16 gates and the contact at their input (``signoff run signoff/towgain_out.toml``); both were restored. ``make tables`` then wrote nothing twice: first because lp_boost_p_ugf_ratio and lp_boost_n_ugf_ratio had no unit, which the locked ratio rows give as x, and then because values.csv names the place of a row with ``at`` as ``tt lp=1``, which towgain/datasheet.py read as a corner of its own (``row lp_supply_current has a value at tt lp=1, which is not one of its corners``). Both rows now carry unit x, and the corner is the first word of the place, with a test in tests/test_datasheet.py.

54. Cc not discharged in power-down at 1.62 V and 85 C, and the wake-up charge from vcm
=======================================================================================

The documents bounded the precharge charge that the cm pin takes in a wake-up at 3.2 pC, the drawn 7.2 pF times the distance of out1 from vcm at slow_cold. The bound was computed and never measured. It left out the MIM corner, the wiring to Cc's plate and the input pair. It also left out M21's weak gate drive at 1.62 V and 85 C: pd gives M21 too little drive there to hold the plate against leakage from the low-Vt PMOS of the Rz switch, whose out1 side is held at vdd. A power-down operating point, run by hand on the schematic and not committed (a copy of the powerdown deck that reads the plate, under ``signoff sim --schematic``), leaves the plate 0.50 V above out with fast transistors at 1.62 V and 85 C, 0.20 V with typical ones there, and 27 mV at slow_hot. A copy of that deck that integrates the current of the vcm source from pd's falling edge to 4 us, run the same way at the five corners, the five crossings of ``make crossings`` and 1.62 V and 85 C with typical transistors, gives 3.26 pC at slow_cold and 4.29 pC with fast transistors at 1.62 V and 85 C. It gives less than the drawn 7.2 pF times that distance at the low MIM corner: 1.73 pC against 1.89 pC at fast_hot. The fix is in the documents: the README and section 6.3 of the datasheet withdraw the bound. The circuit is unchanged, and no bench of the project integrates the current of the cm pin.

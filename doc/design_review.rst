=====================================
towgain design review
=====================================

1. Findings
===========

The plan of towgain was reviewed before any circuit existed, by working concrete cases through its headroom, budgets, loops and benches. Its model, layout, fault and set-up parts were reviewed again against the first cut's netlists, benches and measurement code, which gave DR11 to DR15. The power-down mode and the rest of the layout were reviewed against the landed design before they were built, which gave DR16 to DR20. The re-split first stage and the low-power mode were reviewed against the landed design before they were built, which gave DR21 to DR25. Every finding below is serious and has a fix in the circuit or in a bench. The last column names the test or run that covers it, and the figure that it gave where it has run. Figures come from ``signoff run signoff/towgain.toml --release`` with all six leaves extracted, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A low-Vt second-stage device (100/0.35) has only 0.30 V of VSG at fast_hot, so out1 rises to the fold node, the boosted PMOS cascode enters triode and the gain falls to about 60 dB.
     - serious
     - M6 is a regular pfet_01v8, now 300/0.25, which keeps out1 between 0.56 V (slow_cold) and 1.26 V (fast_hot).
     - openloop at every corner logs cascode_p_v (sp_r less out1, at least 0.37 V at fast_hot) and cascode_n_v (out1 less sn_r, at least 0.31 V at slow_cold) from node voltages. ``make headroom``: records/headroom.txt gives vds less vdsat on the schematic of at least 71 mV on the sources, 86 mV on the mirror and 218 mV on the boosted NMOS cascode.
   * - DR2
     - With the network returned to the vcm source that also feeds inp, a share Rv/(Rv + Rf) of the output reaches inp and the probe reads a positive loop of about 60 dB.
     - serious
     - The network returns to a 1.0 V source of its own in openloop, both boost benches and noise.
     - ``make records``: records/openloop_return.txt gives 148.9 dB at -0.10 deg with the own return, and 62.0 dB at -180 deg (no figure printed) with the shared return, at tt.
   * - DR3
     - If an auxiliary amplifier takes the regulated node on its non-inverting input, the boosting loop is positive and latches with the cascode off.
     - serious
     - Auxiliary ports are named by role (reg, ref), and out falls when reg rises. The planted fault swaps reg and ref of towgain_boost_p in towgain_amp.
     - boost_p and boost_n log the source difference: sp_r less sp_l is 0.07 mV to 0.54 mV, sn_r less sn_l 0.09 mV to 1.20 mV (see note 4 of the design notes). The planted fault (tests/faults/boost_p_inputs_swapped.patch) is aimed at dc_gain, which it fails at tt, fast_cold and fast_hot (69.5 dB to 72.9 dB) and leaves with no figure at slow_hot, while slow_cold still gives 100.0 dB, and is caught by the faults check of ``signoff run`` (note 18 of the design notes).
   * - DR4
     - A probe at the cascode gate measures the auxiliary gain times the 0.7 to 0.8 gate-to-source gain of the cascode, so an amplifier of exactly 4 GBW reads 2.8 to 3.3.
     - serious
     - ugf_mhz is read from the amplifier's own transfer v(out) / (v(ref) - v(reg)) in the same runs. Each amplifier is designed near 6 GBW at tt with MIM compensation.
     - tests/test_loop.py and tests/test_post.py with a one-pole amplifier behind a gain of 0.8. boost_p and boost_n at every corner give ratios of 5.22 to 8.51.
   * - DR5
     - A gain reference of -Rf/(Rin + Rs) with a fixed 100 ohm source moves by 0.04% to 0.08% with the resistor corner.
     - serious
     - The gain is taken from the in pin of towgain_g4, behind the source resistance, against exactly -4. Rin and Rf are units of one geometry.
     - step at every corner gives 1.7e-5 % to 3.6e-5 % as the worse of its falling and rising edge, which is 1/(0.2 A) for the gains of openloop at the same corners.
   * - DR6
     - A settling time taken against the run's own final value reads about zero when a boosting loop latches and out sits at a rail.
     - serious
     - startup prints settle_us only when out ends within 10 mV of vcm, gp and gn end between 0.4 V and VDD less 0.4 V, and the last fifth of the run is flat to 1 mV.
     - tests/test_transient.py with traces flat at 0 V, flat at VDD, drifting and with gp at the rail, each refused. The planted fault leaves startup with no figure at tt (out ends at 1.79 V, in ``signoff sim signoff/towgain.toml startup --corner tt`` on a patched copy).
   * - DR7
     - A tail above the current of the PMOS sources collapses a fold node when the whole tail is steered to one side.
     - serious
     - Tail 72 uA under sources of 80 uA, so each cascode branch keeps 8 uA at full steering.
     - step logs sp_min_v, at least 1.25 V at every corner (slow_hot). ``make records``: records/overload_step.txt gives 1.28 V at slow_cold and 1.39 V at tt for a 300 mV input step. Its rising 1.2 V edge at slow_cold runs out into the 1.62 V rail, so the settling and gain figures of that record are not those of the 0.5 V row.
   * - DR8
     - The planned device areas gave 1.9 mV to 2.1 mV of offset sigma with the kit's matching constants.
     - serious
     - An nfet_01v8 pair of 240 um2 a side (grown for noise from the 40 um2 of the first cut), pfet_01v8 sources of 200 um2 a side and an nfet_01v8 mirror of 220 um2 a side, each matched device one instance with nf fingers in the schematic.
     - offset with 30 seeds in CI gives 0.57 mV. ``make records``: records/offset_300.txt gives 0.65 mV from 300 seeds.
   * - DR9
     - With the high-cap MIM corner and the second-pole term, the worst GBW was 10.4 MHz against the 10 MHz row.
     - serious
     - Cc is 7.2 pF, scaled with gm1 as the first stage was re-split (notes 5 and 35 of the design notes), and Rz puts the zero near the second pole.
     - openloop at every corner. The worst GBW is 13.81 MHz and the least phase margin 59.8 deg, both at fast_hot. ``make headroom`` logs gm1 beside them on the schematic.
   * - DR10
     - At gm/ID of 6 the vdsat of the sources and of the mirror exceeds their 0.30 V and 0.25 V, so both sat in triode.
     - serious
     - Sources near gm/ID 8 and the mirror near gm/ID 11, with sn near 0.27 V.
     - ``make headroom`` logs the vds less vdsat margins of DR1 at every corner. noise gives 19.17 nV/rtHz at tt and 21.58 nV/rtHz at slow_hot against the 20 nV/rtHz stretch goal, after the re-split of DR21 (note 35 of the design notes).
   * - DR11
     - Wiring on gp and gn inside the drawn cells takes the auxiliary ratio below 4: on the schematic at slow_cold 10 fF more on the auxiliary output lowers it from 4.98 to 4.57 (boost_n), and 30 fF to 3.92.
     - serious
     - Each auxiliary MIM sits between its two output drains and out stays short (7.8 fF extracted in towgain_boost_p, 6.7 fF in towgain_boost_n with the power-down switches, including the MIM's own fringe). Each MIM was then made smaller by the capacitance extracted on out and by the switch's drain (note 14 of the design notes, and section 7 of the datasheet).
     - boost_p and boost_n at every corner with the cells extracted. ``make records``: records/aux_ratio.txt gives 5.22 (boost_p) and 5.39 (boost_n) at slow_cold with every leaf extracted, against the 4.5 that the drawn cells must keep.
   * - DR12
     - The matching patterns did not fit the fingers: M3 and M4 as ABABABABAB cannot share diffusion, a shorted end dummy beside a drain of the pair would short sp_l or sp_r to vss, and the single-finger auxiliary pair and mirrors cannot form ABBA.
     - serious
     - M3 and M4 are one row ABBAABBAAB with dummies, the pair is ABBAABBAABBA over BAABBAABBAAB, the mirrors are ABBA, and the auxiliary pair and mirrors have two fingers each. Every end dummy stands behind a diffusion break with all its terminals on its rail.
     - lvs of signoff/towgain_fc.toml, signoff/towgain_boost_p.toml and signoff/towgain_boost_n.toml. ``make records``: records/pair_dummies.txt shows LVS keeping dummies that share a drain strip. The planted layout fault (tests/faults/pair_drain_strap_crossed.patch) is caught by lvs.
   * - DR13
     - A model bench that includes a bench deck before the netlist that signoff supplies fits its model to the schematic, because ngspice keeps the first subcircuit and only warns of a redefinition, and a probe of an inner node that the model lacks prints an error while ngspice exits 0.
     - serious
     - towgain/model.py writes its own decks (the corner's header, then the netlist that signoff supplies, then the towgain_amp and towgain_g4 levels alone), its model openloop deck probes no inner node, and it exits with an error on any log line that holds "Error" or "redefinition".
     - tests/test_fit.py (a log with each line, a truncated raw file), and the model bench at every corner with the six leaves extracted.
   * - DR14
     - With both stages of the planned model non-inverting, Cc closes a positive loop and a follower diverges, while the open-loop magnitude still falls at 20 dB per decade.
     - serious
     - Both stages of model/towgain_amp.va invert, and the model bench runs the model as a follower that must settle.
     - The model follower settles a 0.2 V step to 0.01% in 78 ns to 140 ns over the five corners (doc/model_fit.rst).
   * - DR15
     - Reading gm1 from the unity crossing counts the second pole twice and puts the model's GBW 10% or more low.
     - serious
     - gm1 is read at 1 MHz, gm2 and C1 are fitted to the phase margin and the crossing, and gm1 is corrected once against the model's own crossing.
     - tests/test_fit.py (a known two-pole response with a zero, gm1 within 1%), and model_gbw at every corner, 1.90% at worst (fast_hot).
   * - DR16
     - With the bias lines clamped and out1 pulled to vdd, the path from out1 through M8 of towgain_fc and the mirror M10 to vss has two gates that only leakage holds. Operating points with pd high read 168 uA to 536 uA.
     - serious
     - towgain_boost_p parks gp at vdd and towgain_boost_n parks gn at vss in power-down (M11 of each, one switch and one port), so both output-side cascodes of towgain_fc are off. Every path from vdd or the ibias pin to vss passes a device whose gate a switch holds (note 31 of the design notes).
     - pd_current at every corner, 0.13 nA (slow_cold) to 330.1 nA (fast_hot, the leakage of the low-Vt Rz switches that the wake-up repair added), and lp_pd_current the same with lp high, with the check that gp, gn, out1 and the five bias lines sit within 50 mV of their rails. tests/test_paths.py finds a held device on each of the 292 paths of the built sheets, with lp low and with lp high. ``make records``: records/powerdown_paths.txt lists the paths of the sheets and of the six extracted leaves.
   * - DR17
     - With pd high at slow_cold, changing gmin alone moved gn from 1.09 V to 0.10 V and the supply current from 168 uA to 6.3 uA, so a wake-up timed from that operating point measures the simulator's state.
     - serious
     - The switches define gp, gn, out1 and the five bias lines, and the power-down benches print no figure unless each sits within 50 mV of its rail. wakeup takes the slower of two starts in one run, the operating point with pd high and 2 us of power-down entered from the active state.
     - wakeup at every corner, 0.68 us (fast_hot) to 0.76 us (slow_cold), the two starts within 0.06 us of each other, and lp_wakeup 1.05 us to 1.21 us. tests/test_post.py with a node that the switches lost, a start that ends away from vcm, and unequal starts in both orders.
   * - DR18
     - With pd appended to towgain_amp, the split cell of the boost benches would pass the auxiliary output to pd and ground the cascode gate, and the model bench's six-port wrapper would not fit a seven-port towgain_g4.
     - serious
     - towgain/split.py keeps towgain_amp's ports in order, pd and lp included, ahead of the broken nets. Both boost benches, every bench of towgain_amp or towgain_g4, the model bench's wrapper and decks and the filter deck give pd its place, tied to vss, and lp its own, tied to {lp*vdd} with ``.param lp = 0``.
     - tests/test_split.py with pd and lp present, and a test that maps each boost bench's instance onto the built split cell (pd at 0, lp on its source, its own gate broken, the other joined). boost_p and boost_n at every corner (ratios 5.16 and 5.32 at slow_cold), model_gbw (2.12% at worst) and model_ugbw (13.62 MHz at worst), and the same rows with lp high.
   * - DR19
     - The auxiliary ratios were judged against the sheet's 8 fF on gp and gn, while the macro's own configuration would carry only the settling row, which a strap on gp or gn that lowers a ratio cannot move. The sum node, which sets the feedback pole, had no wire load at all.
     - serious
     - The towgain_g4 sheet has a wire load of 10 fF on the sum node. signoff/towgain_g4.toml lists the macro and the six leaves, and its wiring bench (towgain/wireloads.py) reads each inter-cell net from the macro's flat extraction and from the leaves' own, and prints the largest excess of a strap over the load that signoff/towgain.toml simulates on its net.
     - wiring_excess of ``signoff run signoff/towgain_g4.toml --release``, 0 fF: every strap is under its load, sp_l the closest with 3.61 fF against 6 fF, gp 3.48 fF and gn 1.79 fF against 8 fF, sum 3.10 fF against 10 fF, and vcm to the cm pin of towgain_out 8.89 fF against the 30 fF load of inp. ``make records/wire_loads.txt`` records the same from ``signoff extract``. tests/test_wireloads.py checks the arithmetic on a small netlist, a strap over its load and a missing leaf or net.
   * - DR20
     - The first plan sent the reference's 10 uA through R1 and the vbn clamp to vss in power-down and left it out of the figure, so four powered-down amplifiers would still take 40 uA.
     - serious
     - A series switch M11 of towgain_bias (nfet_01v8_lvt 4/0.5, note 26 of the design notes) opens the ibias pin in power-down, and pd_current counts the current from vdd and through the pin together. The power-down benches feed the pin from a PMOS mirror of their own on its own supply.
     - pd_current at every corner (the pin's part 0.002 nA to 0.15 nA). The planted fault tests/faults/reference_switch_left_out.patch leaves M11 out of the sheet and the layout, and fails pd_current at every corner with 9993 nA to 10389 nA in the faults check.
   * - DR21
     - The noise plan scaled every other group as one over gm1 squared. The sources must carry at least 1.1 times the tail, so the cascode branch and the mirror carry their share of it, and their gm grows with the tail as gm1 does: each group's noise power falls only as one over the tail current, and within the supply row with the output stage untouched the noise stays near 20.3 nV/rtHz at tt. Wider cascodes add gate capacitance on gp and gn, which would take boost_p's ratio at slow_cold toward 4.3.
     - serious
     - The first stage was re-split with the currents that the row needs: tail 72 uA on vbo, sources 100/2 at 80 uA, cascodes 55/0.5 and 11/0.5 at 44 uA, pair 240/1, mirror 44/5, the output stage with M6 300/0.25 and Cc 7.2 pF, and the auxiliary MIMs trimmed by the cascodes' gate capacitance (5.40 um and 5.14 um). Three attempts are in note 35 of the design notes.
     - noise at every corner, 19.17 nV/rtHz at tt, met at both cold corners and missed at slow_hot (21.58) and fast_hot (21.31), listed in signoff/pending. ``make noise``: records/noise_budget.txt gives each device group's thermal and flicker part at every corner on the schematic with the extracted total beside it, and records/noise_budget_first_plan.txt the same before the change (28.01 nV/rtHz at tt). The supply row gives 367.9 uA at tt, the boost rows 5.16 and 5.32 at slow_cold, and ``make headroom`` margins of 71.5 mV or more (records/headroom.txt).
   * - DR22
     - At half current the overdrive differences that set the drain voltages of the PMOS sources and the NMOS mirror fall, and the re-split first stage may have spent the slack that kept them saturated. A mirror in triode with lp high would pass boost_n's offset to the input, and no row of the mode read the margins.
     - serious
     - ``make headroom`` records every first-stage margin with lp high at the five corners beside full power, and its target fails when one is under 50 mV (towgain/headroom.py). The margins held without the series segment that the plan kept in reserve for the narrow diodes.
     - records/headroom.txt: the least margin is 71.5 mV at full power (a PMOS source at slow_cold) and 59.4 mV with lp high (the mirror at fast_cold). lp_dc_gain 135.6 dB or more, and the offset row. tests/test_headroom.py checks the least margin of each mode and the failing target on a small record.
   * - DR23
     - With Rz fixed, the zero of Rz and Cc moves up as gm6 falls, so the phase margin falls with lp high instead of rising, and with the re-split stage's Cc it would land near the 55 deg of lp_phase_margin.
     - serious
     - R2 of towgain_out, res_high_po 1.41/3.5 (1.06 kOhm at tt in an operating point of R2 alone, run by hand and not committed), is in series with Rz with lp high and shorted at full power by a low-Vt transmission gate (M22, M23). The planned 0.55 Rz left 1.2 deg of margin at fast_hot, so R2 is about 0.75 Rz, and R1 is 3.6 um, shorter by the gate's on-resistance, which is counted in Rz at full power (note 47 of the design notes).
     - lp_phase_margin at every corner, 59.05 deg (fast_hot) to 85.77 deg, and phase_margin 60.24 deg or more. The model bench closes the gate across R2 at full power and opens it with lp high when it measures Rz (note 50).
   * - DR24
     - The bench's 10 uA reference is counted in the supply row and is not halved, so the supply with lp high is 10 uA + (I - 10 uA) / 2, about 197.5 uA for the 385 uA that the re-split stage might need, against a planned 200 uA. A switch in the source of the second diode would also leave every copy at 51% to 53%.
     - serious
     - The second diode M23 of towgain_bias, equal to M1, joins the reference through the mode switch M24 (nfet_01v8_lvt 4/0.5) in its drain, which drops a few mV at 5 uA and leaves M23 saturated at slow_cold. lp_supply_current is held to 210 uA at tt.
     - lp_supply_current, 190.5 uA at tt against 367.9 uA at full power. The planted fault tests/faults/mode_switch_gate_to_vss.patch ties M24's gate to vss in the sheet and the layout, and fails lp_supply_current at tt with 367.9 uA in the faults check.
   * - DR25
     - mode_switch timed only how long out takes to come within 1 mV of its own final value, so an auxiliary amplifier railed by an edge of lp would pass, as DR6 found for start-up. A receiver may wake straight into the mode, where the vbp phase of the wake-up takes twice as long, and no row ran power-down with lp high.
     - serious
     - Each edge of mode_switch is judged as a start-up (out ends within 10 mV of vcm, gp and gn inside their planned ranges, a flat last fifth), and out's largest distance from vcm is printed. lp_pd_current, lp_wakeup and lp_wake_swing run the power-down decks with lp high. The release of the output stage is ordered by vbo's level, and Cc is precharged to a replica of out1's working level with out held at vcm until then (note 48).
     - mode_switch at every corner, 0.32 us to 0.41 us, with out within 47.2 mV of vcm. lp_wakeup 1.05 us to 1.21 us, lp_wake_swing 70.1 mV to 119.8 mV and lp_pd_current 0.13 nA to 330.0 nA. tests/test_post.py with unequal recoveries in both orders and a railed gn.

2. Repairs after the first cut
==============================

The first cut met every binding row on the schematic. A review of it against the drawn core, before the core was drawn, found the faults below in its sources and set-up. Each has a fix and a covering test or run.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - fault
     - fix
     - covered by
   * - The sheets were typed out by a script as grids of devices with labels, so no topology could be read from them.
     - Every sheet is drawn by hand with wires, rails at the top and bottom and matched pairs mirrored. The script is gone.
     - xschem's exit status in make, which fails on a net of one connection, and the comparison of sorted device lines in note 8 of the design notes.
   * - Every res_high_po was 1 um wide and Cc one 36.6 um MIM, sizes that the kit does not draw.
     - Resistors at 1.41 um and 0.69 um with lengths that keep each value, and Cc as two 28.5 um units.
     - tests/test_schematics.py checks every resistor width and MIM side of the built netlists.
   * - ``python3 -m pip install`` fails on a system Python that is externally managed.
     - make builds a virtual environment under build/ from pyproject.toml, and every post command and test runs in it. .ci/run installs python3-venv where it is missing.
     - .ci/run in a fresh clone with an empty HOME.
   * - The step bench moved out down only.
     - A falling and a rising 0.5 V step in one run, settle_ns the slower and gain_error_pct the worse of the two.
     - tests/test_post.py with unequal settling times and unequal gains in both orders, and step at every corner.
   * - The openloop deck read devices by name, which an extracted cell renumbers.
     - Node voltages only in openloop, and the device reads in a headroom bench run on the schematic.
     - openloop on the extracted cells at every corner, and ``make headroom``.
   * - Poly resistors were taken to be noiseless in ngspice (isnoisy=0 in the kit's models).
     - The kit's models are noisy (one 25 kOhm unit gives 4kTR in .noise). The noise row excludes the network, and R1 and Rz are inside the figure.
     - Notes 5 and 19 of the design notes.


=====================================
towgain design review
=====================================

1. Findings
===========

The plan of towgain was reviewed before any circuit existed, by working concrete cases through its headroom, budgets, loops and benches. Every finding below is serious and has a fix in the circuit or in a bench. The last column names the test or run that covers it, and the figure that it gave where it has run (from ``signoff run signoff/towgain.toml`` on the schematic, unless it names another run).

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
     - M6 is a regular pfet_01v8 of 200/0.25, which keeps out1 between 0.51 V (slow_cold) and 1.20 V (fast_hot).
     - openloop at every corner logs cascode_p_v (sp_r less out1, at least 0.43 V), cascode_n_v (out1 less sn_r, at least 0.26 V) and vds less vdsat of the sources (at least 75 mV) and of the mirror (at least 100 mV).
   * - DR2
     - With the network returned to the vcm source that also feeds inp, a share Rv/(Rv + Rf) of the output reaches inp and the probe reads a positive loop of about 60 dB.
     - serious
     - The network returns to a 1.0 V source of its own in openloop, both boost benches and noise.
     - ``make records``: records/openloop_return.txt gives 147.3 dB at -0.07 deg with the own return, and 62.0 dB at -180 deg (no figure printed) with the shared return, at tt.
   * - DR3
     - If an auxiliary amplifier takes the regulated node on its non-inverting input, the boosting loop is positive and latches with the cascode off.
     - serious
     - Auxiliary ports are named by role (reg, ref), and out falls when reg rises. The planted fault swaps reg and ref of towgain_boost_p in towgain_amp.
     - boost_p and boost_n log the source difference: sp_r less sp_l is 0.06 mV to 0.57 mV, sn_r less sn_l 0.14 mV to 1.31 mV (see note 4 of the design notes). The planted fault, aimed at psrr as the shortest bench that it fails, gives -71.9 dB to -74.1 dB there at every corner, and openloop, boost_p, step and startup print no figure under it at tt.
   * - DR4
     - A probe at the cascode gate measures the auxiliary gain times the 0.7 to 0.8 gate-to-source gain of the cascode, so an amplifier of exactly 4 GBW reads 2.8 to 3.3.
     - serious
     - ugf_mhz is read from the amplifier's own transfer v(out) / (v(ref) - v(reg)) in the same runs. Each amplifier is designed near 5.5 GBW at tt with MIM compensation.
     - tests/test_loop.py and tests/test_post.py with a one-pole amplifier behind a gain of 0.8. boost_p and boost_n at every corner give ratios of 4.87 to 6.66.
   * - DR5
     - A gain reference of -Rf/(Rin + Rs) with a fixed 100 ohm source moves by 0.04% to 0.08% with the resistor corner.
     - serious
     - The gain is taken from the in pin of towgain_g4, behind the source resistance, against exactly -4. Rin and Rf are units of one geometry.
     - step at every corner gives 2.0e-5 % to 3.5e-5 %, which is 1/(0.2 A) for the gains of openloop at the same corners.
   * - DR6
     - A settling time taken against the run's own final value reads about zero when a boosting loop latches and out sits at a rail.
     - serious
     - startup prints settle_us only when out ends within 10 mV of vcm, gp and gn end between 0.4 V and VDD less 0.4 V, and the last fifth of the run is flat to 1 mV.
     - tests/test_transient.py with traces flat at 0 V, flat at VDD, drifting and with gp at the rail, each refused. The planted fault leaves startup with no figure at tt.
   * - DR7
     - A tail above the current of the PMOS sources collapses a fold node when the whole tail is steered to one side.
     - serious
     - Tail 32 uA under sources of 40 uA, so each cascode branch keeps 8 uA at full steering.
     - step logs sp_min_v, at least 1.25 V at every corner. ``make records``: records/overload_step.txt gives 1.28 V at slow_cold and 1.41 V at tt for a 300 mV input step.
   * - DR8
     - The planned device areas gave 1.9 mV to 2.1 mV of offset sigma with the kit's matching constants.
     - serious
     - An nfet_01v8 pair of 40 um2 a side, pfet_01v8 sources of 100 um2 a side and an nfet_01v8 mirror of 24 um2 a side, each matched device one instance with nf fingers.
     - offset with 30 seeds in CI gives 1.36 mV. ``make records``: records/offset_300.txt gives 1.37 mV from 300 seeds.
   * - DR9
     - With the high-cap MIM corner and the second-pole term, the worst GBW was 10.4 MHz against the 10 MHz row.
     - serious
     - Cc is 2.7 pF and Rz puts the zero on the second pole.
     - openloop logs gm1 / (2 pi Cc) beside ugbw_mhz. The worst GBW is 14.73 MHz at slow_hot and the least phase margin 71.1 deg at fast_hot.
   * - DR10
     - At gm/ID of 6 the vdsat of the sources and of the mirror exceeds their 0.30 V and 0.25 V, so both sat in triode.
     - serious
     - Sources near gm/ID 8 and the mirror near gm/ID 11, with sn near 0.27 V.
     - openloop logs the vds less vdsat margins of DR1 at every corner. noise gives 47.4 nV/rtHz at tt and 50.8 nV/rtHz at slow_hot, above the 20 nV/rtHz stretch goal (see note 5 of the design notes).

=================================================
towgain gain-boosted operational amplifier
=================================================

1. Description
==============

towgain is a two-stage, Miller-compensated operational amplifier for the baseband of low-IF receivers on SKY130. It runs from one rail of 1.62 V to 1.98 V over -40 C to 85 C and is used as an inverting stage of gain 4 that drives a 10 pF ADC load. The open-loop gain is at least 95 dB at every corner, so the finite-gain error of that stage stays below 0.01%.

The first stage is an NMOS-input folded cascode. Each output-side cascode is regulated by an auxiliary amplifier (gain boosting), which multiplies the output resistance at out1 from both the PMOS and the NMOS side. The auxiliary amplifiers compare the source of the regulated cascode with the same node of the diode branch, so they also force equal drain voltages in both halves of the current sources and the mirror. A PMOS common-source second stage with a MIM Miller capacitor and a poly nulling resistor drives the load.

A receiver turns its baseband off between bursts, so the amplifier has a power-down pin pd (active high, CMOS levels). With pd high the ibias pin opens, every bias line and both boosted cascode gates are held at the rail that turns their devices off, and the stage takes at most 0.33 uA, the leakage of its low-Vt Rz switches at fast_hot. It wakes up within 0.77 us of pd falling with out within 135 mV of vcm (slow_cold and fast_cold; ``signoff run signoff/towgain.toml --release``, rows pd_current, wakeup and wake_swing), and a level, not a delay, orders the release of its output stage (section 6.3). A receiver with a narrow channel runs its baseband at a lower bandwidth, so a second pin lp (active high) halves every branch current: the stage then takes 190.5 uA at tt and its unity-gain bandwidth is 7.13 MHz or more (the same run, rows lp_supply_current and lp_ugbw; section 6.4).

::

                        +--------------+  vbn vbp vcn vcp
     ibias 10 uA ------>| towgain_bias |-------------------> every block
                        +--------------+

                   sp_l sp_r +-----------------+ gp
                +----------->| towgain_boost_p |---------+
                |            +-----------------+         |
                |  sn_l sn_r +-----------------+ gn      |
                +----------->| towgain_boost_n |------+  |
                |            +-----------------+      |  |
           +----+-------------------------------------v--v--+ out1 +-------------+
    vcm -->| inp                 towgain_fc                  |----->| towgain_out |--+--> out
    sum -->| inn                                             |      | M6, Cc, Rz  |  |
           +-------------------------------------------------+      +-------------+ === 10 pF
                                                                                    |
    in --[ Rin ]-- sum --[ Rf = 4 Rin ]-- out                  towgain_fbnet <------+

The blocks are listed in the following table, with the current that each takes from vdd at tt at full power and with lp high, the 10 uA of the ibias pin counted in towgain_bias (an operating point of the supply deck of ``signoff run signoff/towgain.toml --release`` at tt with the six leaves extracted and an ammeter added in each block's vdd, run by hand and not committed; the supply rows give 367.9 uA and 190.5 uA for the whole stage). Each is one xschem schematic, and every leaf is also drawn in Magic (section 7).

.. list-table::
   :header-rows: 1

   * - block
     - contents
     - current at tt
     - with lp high
   * - towgain_bias
     - 10 uA NMOS diode with a second diode that lp joins through a low-Vt switch, mirror branches and low-voltage cascode bias generators, the copy vbo of vbn that follows only once vbp has settled, the pdb inverter, the series switch of the ibias pin with a PMOS beside it, and the five bias-line clamps
     - 30.4 uA
     - 20.3 uA
   * - towgain_fc
     - NMOS input pair 240/1 with a 72 uA tail on vbo, PMOS sources 100/2 at 80 uA each, low-Vt PMOS cascodes 55/0.5, NMOS cascodes 11/0.5 over the mirror 44/5
     - 159.6 uA
     - 79.4 uA
   * - towgain_boost_p
     - NMOS-input folded-cascode auxiliary amplifier that drives the PMOS cascode gate gp, with the switch that parks gp at vdd in power-down
     - 20.7 uA
     - 10.4 uA
   * - towgain_boost_n
     - low-Vt PMOS-input folded-cascode auxiliary amplifier that drives the NMOS cascode gate gn, with the switch that parks gn at vss in power-down
     - 19.4 uA
     - 9.6 uA
   * - towgain_out
     - PMOS common source M6 300/0.25, NMOS sink M7 58.5/2 behind a switch, Cc of 7.2 pF (four MIM units), Rz of R1 (1.41/3.6) and a low-Vt switch in series, with the segment R2 (1.41/3.5) that lp adds, the pull-ups that hold out1 at vdd in power-down and in a wake-up, and the wake-up release with the precharge of Cc
     - 137.7 uA
     - 70.7 uA
   * - towgain_fbnet
     - res_high_po network, Rin one 25.07 kOhm unit and Rf four units in series
     - none at idle
     - none at idle
   * - towgain_amp
     - the amplifier (bias, first stage, both auxiliary amplifiers, second stage) with wire loads between blocks, each at least the strap that the drawn macro gives its net
     -
     -
   * - towgain_g4
     - towgain_amp and towgain_fbnet as the inverting gain-of-4 stage, drawn as one macro (section 7)
     -
     -

towgain contains no logic, so it has no logic testbench and no OpenROAD flow.

2. Pins
=======

The amplifier cell towgain_amp has eight pins, in this order. The gain-of-4 stage towgain_g4 has vdd, vss, ibias, vcm, in, out, pd and lp.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - supply
     - ground
   * - ibias
     - input
     - 10 uA bias current, sourced into the pin from vdd
   * - inp
     - input
     - non-inverting input, at vcm (1.0 V) in the application; out is held at inp after pd falls until the output stage is released (section 6.3)
   * - inn
     - input
     - inverting input
   * - out
     - output
     - output, 0.75 V to 1.25 V with every device saturated, 10 pF ADC load, high impedance in power-down
   * - pd
     - input
     - power-down, active high, CMOS levels between vss and vdd, tied to vss where the amplifier stays on
   * - lp
     - input
     - low-power mode, active high, CMOS levels between vss and vdd, tied to vss where the amplifier runs at full power; pd overrides it (section 6.4)

The macro towgain_g4 has the eight pins of the following table, each labelled on metal in its top cell.

.. list-table::
   :header-rows: 1

   * - pin
     - description
     - place on the macro
   * - vdd
     - 1.62 V to 1.98 V
     - metal1 rail along the top edge
   * - vss
     - ground
     - metal1 rail along the bottom edge
   * - ibias
     - 10 uA bias current into the pin, open in power-down
     - metal1 on the left edge, y = 94.9 um
   * - pd
     - power-down, active high
     - metal2 on the left edge, y = 85.6 um
   * - lp
     - low-power mode, active high
     - metal2 on the left edge, y = 88.9 um
   * - vcm
     - common-mode reference, 1.0 V, to inp of the amplifier, which holds out after pd falls until the output stage is released
     - metal3 on the left edge, y = 35.4 um
   * - in
     - signal input, through Rin to the sum node
     - metal2 on the right edge, y = 21.65 um
   * - out
     - output, 10 pF ADC load, gain of -4 from in
     - metal3 on the right edge, y = 52.5 um to 56.5 um

The operating conditions are those of the five corners of the specification, given in the following table. The bias current is held constant, so heat lowers gm and cold raises the thresholds.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - vdd
     - temperature
     - resistors and capacitors
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - slow_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - fast_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - fast_hot
     - ff
     - 1.98 V
     - 85 C
     - low

3. Electrical characteristics
=============================

The tables of this section are generated by ``make tables`` from the results of ``signoff run --release`` on every configuration in signoff/. Every leaf is simulated from its extracted layout (extracted layout). The two upper levels, towgain_amp and towgain_g4, are simulated from their schematics, with the sheet's wire loads between the cells, each at least the strap that the drawn macro gives its net (section 7). The macro itself is signed off on its whole flat extraction by signoff/towgain_g4.toml. The rows pd_current, wakeup and wake_swing, like model_ugbw, are the project's own and go beyond the specification, as are the rows of the low-power mode, which the second table gives beside their full-power rows.

.. include:: electrical.rst

3.1 Noise budget
----------------

The input-referred noise at 100 kHz is split by device group in the following table, each group's thermal and flicker part in nV/rtHz at tt and at slow_hot, the corner with the highest total, and its share of the noise power. It is generated by ``make noise`` from records/noise_budget.txt, which holds the runs behind it: the noise_devices bench on the schematic (``signoff sim signoff/towgain.toml noise_devices --schematic --corner CORNER``), where the devices keep their names, one point of .noise at 100 kHz with the per-device vectors of its noise1 plot, and beside it the total of the noise bench with the six leaves extracted (``signoff sim signoff/towgain.toml noise --corner CORNER``). The record covers all five corners.

.. include:: noise_budget.rst

The input pair, the mirror and the PMOS sources give 95% of the noise power. Each of their thermal parts falls only as one over the tail current, because their gm grows with their current as gm1 does, and the pair's flicker part, the largest single part, falls only with the pair's gate area, which the sum node of the gain-of-4 stage limits (note 35 of the design notes). records/noise_budget_first_plan.txt holds the same record for the currents of the first plan, 28.0 nV/rtHz at tt.

4. Typical curves
=================

The curves below come from fresh runs of the benches at tt (``make curves``), with every leaf extracted. Each names its corner and bench.

.. image:: curves/openloop.png

The open-loop gain is taken with a Tian probe in the unity-gain loop, with out loaded by 10 pF and by towgain_fbnet returned to a 1.0 V source of its own.

.. image:: curves/openloop_lp.png

The same open-loop gain at full power and with lp high, from two runs of the openloop bench at tt, the second with ``--at lp=1``. With lp high every branch runs at half its current, so the unity-gain frequency halves, and the segment R2 of Rz keeps the phase margin (section 6.4).

.. image:: curves/step.png

The 0.5 V steps of the gain-of-4 stage are driven by 125 mV input steps with 5 ns edges through 100 ohm. The lower panels show the last approach to the final value, with the band of 0.01% of the swing.

.. image:: curves/psrr.png

PSRR is input-referred in the gain-of-4 stage, the ratio of the signal gain to the gain from vdd to out.

.. image:: curves/noise.png

The input noise density is that of towgain_amp as a follower into 10 pF, from .noise. The kit's poly resistors are noisy in ngspice, so R1 of towgain_bias and Rz of towgain_out are inside the figure. The stretch goal of 20 nV/rtHz at 100 kHz is met at tt (19.17 nV/rtHz) and missed at both hot corners (``signoff run signoff/towgain.toml --release``; section 3.1 and section 8).

.. image:: curves/wakeup.png

The wake-up of the gain-of-4 stage is timed from the start of pd's 5 ns falling edge until out stays within 1 mV of its final value, first from the operating point with pd high and then after 2 us of power-down entered from the active state. The lower panels show out about its final value with the 1 mV band. Until vbo is up, out is held at vcm, out1 at vdd and Cc's plate at a replica of out1's working level. When en rises, out1 joins a plate already at that level, so out moves only by the charge that out1's own capacitance shares with Cc, and returns through the loop (section 6.3). When pd rises, out is released and settles toward the voltage of the in pin through the feedback network.

.. image:: curves/filter.png

The channel filter response comes from the model alone, from the tt record of ``make filter`` (sections 5 and 6).

5. Macromodel
=============

model/towgain_amp.va is a Verilog-A macromodel of towgain_amp with the same pins, lp included, so it can stand in place of the transistors in any deck. make compiles it with OpenVAF to build/model/towgain_amp.osdi, which a deck loads with ``pre_osdi``. It is written as the equations of a two-stage Miller amplifier on two internal nodes, x (the first-stage output) and z (between Rz and Cc), with ddt() for every capacitor and no event or delay function.

Both stages invert, as the transistors do. Node x falls when inp rises, and out rises when x falls. The elements and the transistor simulations that each parameter is fitted from are given in the following table.

.. list-table::
   :header-rows: 1

   * - element
     - equation
     - fitted from
   * - input stage
     - i1 = itail tanh(gm1 (v(inp, inn) + vos) / itail), drawn out of x
     - gm1 = 2 pi Cc f abs(T(f)) at 1 MHz from the transistors' loop gain, then corrected once so that the model's unity crossing equals the transistors'. itail from the rising slew of a 300 mV overload step, corrected once in the same way. vos from the follower's operating point
   * - first-stage output
     - c1 ddt(v(x)) + (v(x) - vx0) / r1
     - r1 from the DC gain and the second stage's DC gain v(out) / v(out1). vx0 is v(out1) at the operating point
   * - compensation
     - rz from x to z, cc from z to out
     - Cc and Rz of towgain_out simulated alone at the corner's capacitor and resistor values, with the Rz switch closed so that its on-resistance is counted in Rz. The segment that lp adds is shorted by its own switch at full power and left in series with lp high
   * - second stage
     - gm2 (vx0 - v(x)) from vdd into out, limited by tanh to +isrc and -isink, with ro from out to vo0
     - gm2 and c1 together to the transistors' phase margin and unity crossing, with c1 held under cc / 4. isink and isrc from one transient of towgain_out with its sink released, its gate first at vss and then at vdd
   * - output clamps
     - soft clamps at vol and voh
     - the output levels reached in the 300 mV overload steps
   * - supply path
     - gdd (v(vdd) - vdd0) from vdd into x
     - the input-referred PSRR of the gain-of-4 stage at 100 kHz, gdd = 0.8 gm1 / PSRR
   * - supply current
     - iq from vdd to vss, plus the current that out sources
     - the idle supply current of the gain-of-4 stage, less its 10 uA bias branch
   * - power-down
     - on = (1 - tanh((v(pd) - v(vdd) / 2) / vpd)) / 2 scales i1, the second stage, ro, the clamps, the supply path and the ibias pin's load. The supply current is on iq + (1 - on) ipd, and out returns to vss through roff (1 TOhm) as on falls
     - ipd from the power-down supply of the gain-of-4 stage with pd high, the current from vdd and through the ibias pin together
   * - low-power mode
     - mode = (1 + tanh((v(lp) - v(vdd) / 2) / vlp)) / 2, with vlp = 50 mV, blends each fitted parameter p with its second value p_lp as p + mode (p_lp - p), so lp high selects the second set. pd overrides lp, because on scales the blended elements as before
     - the second set (gm1_lp to ipd_lp) in the same way as the first, from the same circuits with lp tied high

The model has no boosting doublets, so gm2 and c1 cannot place the crossing and the phase margin on the transistors' both at once. The fit takes the nearest pair, and the correction of gm1 removes what is left of the crossing. gm1 is read at 1 MHz and not from the crossing, because the second pole lowers the crossing below gm1 / (2 pi Cc), and reading it there would count that drop twice.

The model bench is the command bench ``model`` of signoff/towgain.toml (towgain/model.py). At each corner it writes its own decks as the corner's header, then the cells that signoff supplies (every leaf extracted), then the towgain_amp and towgain_g4 levels alone, so no deck carries a second copy of a leaf. It simulates the transistors (the openloop circuit, 300 mV overload steps of the gain-of-4 stage, the psrr circuit, the idle supply, the power-down supply, the second stage at full drive, and Cc, Rz and the feedback network alone), fits the parameters, and then runs the model in the openloop circuit (with no probe of an inner node), as a follower that must settle, and in the overload, psrr, idle and power-down circuits. Every one of these simulations is made with lp low and again with lp high, and both sets go into one card. It prints gbw_error_pct = 100 abs(GBW_model / GBW_transistors - 1) with both GBWs and every fitted parameter, the figures with lp high under the same names led by lp (lp_gbw_error_pct), and it exits with an error on any simulator log line that holds "Error" or "redefinition". Nothing is cached between runs or corners.

.. include:: model_fit.rst

6. Application
==============

6.1 Gain-of-4 stage
-------------------

towgain_g4 connects towgain_amp as an inverting stage. Rin is one res_high_po unit (W = 1.41 um, L = 107.63 um) and Rf four units of the same geometry in series, so the gain of -4 follows the unit ratio at every corner. The five units measure 125.3 kOhm at tt in the model bench of ``signoff run signoff/towgain.toml --release``. inp is held at vcm (1.0 V), and in and out rest at vcm, so the network draws no current at idle. The noise gain is 5, so the finite-gain error is 1 / (0.2 A), 0.0089% at 95 dB. The stage settles a 0.5 V step to 0.01% in 395 ns at slow_cold, its slowest corner, with the six leaves extracted and the sheet's wire loads between them (``signoff run signoff/towgain.toml --release``), and in 394 ns on the macro's whole flat extraction (``signoff run signoff/towgain_g4.toml --release``).

Its linearity is given in the following table for two tones in the channel, 400 kHz and 500 kHz at 31.25 mV each on the in pin, which give 0.5 V peak-to-peak at out together. The stage is simulated at tt on the transistors with every leaf extracted, and with the model fitted at tt in its place in the same deck, and the spectrum is taken by a coherent FFT over 200 us (``make records/two_tone_g4.txt``, which names its commands in records/two_tone_g4.txt). The floor is the same deck with the model's amplifier made linear.

.. list-table::
   :header-rows: 1

   * - product
     - transistors
     - model
   * - IM3, worse of 300 kHz and 600 kHz
     - -82.9 dBc
     - -85.0 dBc
   * - IM2 at 900 kHz
     - -75.6 dBc
     - -95.1 dBc
   * - HD2 of the 500 kHz tone
     - -79.7 dBc
     - -98.0 dBc
   * - floor, model with a linear amplifier
     -
     - -252.1 dBc

The model's IM3 comes from the tanh of its input stage and lies within 2.1 dB of the transistors'. The stage is single-ended, so the transistors also give second-order products, and IM2 at 900 kHz, inside the channel, is their largest. The model gives it about 20 dB too low, so its second-order distortion is not a figure to design with.

6.2 Channel filter
------------------

Four instances of the macromodel form a fourth-order Butterworth low-pass of 1 MHz, with the kit's res_high_po and MIM devices and no ideal amplifier. filter/ holds its decks and its design equations, and ``make filter`` records its response and a two-tone transient on the model alone at tt and at the corner with the lowest fitted GBW.

The records at the two corners are summarised in the following table, from ``make filter`` (records/filter_ac_CORNER.csv and records/filter_two_tone_CORNER.csv). The two tones are 400 kHz and 500 kHz at 250 mV each, over 200 periods of their difference with a coherent FFT. The corner with the lowest fitted GBW is now fast_hot.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - fast_hot
   * - model GBW fitted at the corner
     - 16.69 MHz
     - 13.62 MHz
   * - largest error against the ideal response, 0 to 0.5 MHz
     - 0.018 dB
     - 0.207 dB
   * - -3 dB frequency
     - 1.004 MHz
     - 1.295 MHz
   * - attenuation at 4 MHz (ideal 48.2 dB)
     - 49.3 dB
     - 41.5 dB
   * - IM3, worse product
     - -73.4 dBc
     - -72.5 dBc
   * - floor of the same run with a linear amplifier
     - -134.6 dBc
     - -123.4 dBc

The -3 dB frequency follows the RC product of the kit's resistors and capacitors. At fast_hot the MIM capacitors are 10.1% below tt (Cc as the model bench reads it in ``make filter``, 6.94 pF against 7.72 pF) and the resistors are at the kit's low corner too, so the RC product falls, which accounts for the rise from 1.004 MHz to 1.295 MHz. A channel filter of this kind therefore needs its RC product trimmed on the chip. The resistor and capacitor values are predistorted for an amplifier GBW of 17.5 MHz (filter/ gives the equations). The IM3 comes from the tanh of the model's input stage, so it estimates the transistors' distortion only as far as that element does.

6.3 Power-down
--------------

pd high turns the amplifier off, whatever lp is. towgain_bias makes pdb with one inverter, and the switches of the following table hold every node that sets a current. Each path from vdd or the ibias pin to vss then passes a device whose gate a switch holds (note 31 of the design notes lists them, and records/powerdown_paths.txt checks them on the sheets and on the extracted leaves, with lp low and with lp high).

.. list-table::
   :header-rows: 1

   * - cell
     - switch
     - gate
     - in power-down
   * - towgain_bias
     - M11, nfet_01v8_lvt 4/0.5 in series with the ibias pin, and M18, pfet_01v8 4/0.5 beside it
     - pdb, pd
     - both open the pin, so the reference stops delivering current; with pd low M18 conducts from the start of a supply ramp, before the pdb inverter does
   * - towgain_bias
     - M16, M17, M22, nfet_01v8 1/0.5
     - pd
     - hold vbn, vcn and vbo at vss
   * - towgain_bias
     - M14, M15, pfet_01v8 1/0.5
     - pdb
     - hold vbp and vcp at vdd
   * - towgain_boost_p
     - M11, pfet_01v8 0.5/0.5
     - pdb
     - holds gp at vdd, so the boosted PMOS cascode is off
   * - towgain_boost_n
     - M11, nfet_01v8 0.5/0.5
     - pd
     - holds gn at vss, so the boosted NMOS cascode is off
   * - towgain_out
     - M8, pfet_01v8 1/0.5
     - pdb
     - holds out1 at vdd, so M6 is off, while vbn turns M7 off
   * - towgain_out
     - M21, nfet_01v8 1/0.15
     - pd
     - discharges Cc to out, except at 1.62 V and 85 C, where pd gives it too little gate drive

The wake-up is ordered by levels. vbo, the copy of vbn that biases the tail of towgain_fc and the 3 uA hold-down sink M9 of towgain_out, follows only once vbp has settled, because it is the current of a copy of the vbp stack. In towgain_out a skewed inverter (M26, nfet_01v8_lvt 4/0.5, under M27, pfet_01v8 0.42/8) turns x low once vbo passes 0.39 V to 0.53 V (a DC sweep of the two devices alone at the five corners and at 1.62 V fast hot and 1.98 V slow cold, run by hand and not committed), below its working level of 0.64 V to 0.78 V in either mode (the end of the wakeup runs of ``signoff run signoff/towgain.toml --release``), and en follows x through one inverter. Until en is high, a NOR of pd and en holds pre high, and pre does three things. M10 keeps M7 off and the Rz switch keeps Cc off out1, while M30 holds out1 at vdd, so M6 stays off. A low-Vt transmission gate (M41, M42) holds out at cm, the amplifier's inp, which is vcm in the gain-of-4 stage. A second gate (M39, M40) joins Cc's plate to rep, the drain of a replica of M6 at its current density (M31, 40/0.25) on 20 uA from vbn at the density of M7 (M32), which runs only while pre is high. So Cc is charged to out1's working level less vcm before it is joined, with the charge drawn from cm and not from the load. When en rises, the gates open, out1 joins a plate already at its working level, M6 takes its current and M7 is released with it. The replica follows M6 in either mode, because both take their current from vbn. The cm pin takes the precharge current until en rises, within the wake-up time below. The charge scales with Cc, which follows the kit's MIM corner, and with the distance of out1's working level from vcm, and the macro's wiring to Cc's plate and the input pair add to it. At slow_cold, with the MIM capacitors at their high corner, it exceeds 3.2 pC, the drawn 7.2 pF times that distance (out1 at 0.56 V in the openloop bench of the same run). At 1.62 V and 85 C with fast transistors it is larger again, because M21 leaves Cc charged in power-down there (the table above) and the precharge must also remove that charge. No bench of the project integrates the current of the cm pin; note 54 of the design notes gives the runs by hand behind these statements.

The current into the stage from vdd and through the ibias pin together is 0.13 nA (slow_cold) to 330.1 nA (fast_hot) with pd high, most of it at the hot corners the channel leakage of the low-Vt Rz switches (note 39 of the design notes). Out stays within 1 mV of a final value within 10 mV of vcm 0.68 us (fast_hot) to 0.76 us (slow_cold) after pd falls, and 1.05 us to 1.21 us with lp high. In that time out moves from vcm by 91.3 mV (slow_cold) to 134.0 mV (fast_cold), and by 70.1 mV to 119.8 mV with lp high, against the 250 mV of the project's wake_swing and lp_wake_swing rows (``signoff run signoff/towgain.toml --release``, rows pd_current, wakeup, wake_swing and the same rows with lp high). What is left of the swing is the charge that out1's own capacitance, at vdd until en, shares with Cc. Notes 36, 42 and 48 of the design notes give the earlier forms of the wake-up and their figures. The wake-up is timed from two starts in one run, the operating point with pd high and 2 us of power-down entered from the active state, and the slower is given. The power-down benches print no figure unless gp, gn, out1 and the five bias lines sit within 50 mV of the rails that hold them.

In power-down out is high impedance, and in the gain-of-4 stage the feedback network holds it at the voltage of the in pin. The ibias pin takes no current, so the reference that feeds it must saturate against vdd. A PMOS mirror does, and the power-down benches feed the pin from one on a supply of its own. The series switches add about 0.07 V to the pin's voltage when active (note 26 of the design notes).

6.4 Low-power mode
------------------

A receiver with a narrow channel runs its baseband at a lower bandwidth, and half the current serves it. lp high halves every branch current. pd and lp set the three states of the following table.

.. list-table::
   :header-rows: 1

   * - pd
     - lp
     - state
   * - low
     - low
     - full power: 367.9 uA at tt, unity-gain bandwidth 13.87 MHz or more, settling within 395 ns
   * - low
     - high
     - low power: 190.5 uA at tt, unity-gain bandwidth 7.13 MHz or more, settling within 905 ns
   * - high
     - either
     - power-down: the ibias pin open, 330.1 nA or less from vdd and through the pin together

The figures come from ``signoff run signoff/towgain.toml --release`` at its five corners, and section 3 gives every row of the mode beside its full-power row. The devices that make the mode are given in the following table.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - with lp high
   * - towgain_bias
     - M23, nfet_01v8 5/2 in two fingers, equal to M1 and beside it on the same gate line, and M24, nfet_01v8_lvt 4/0.5 in its drain, gate lp
     - M23 joins M1, so the 10 uA of the ibias pin sets vbn at 5 uA a finger and every copy of vbn, vbp, vcn, vcp and vbo runs at half its current. M24 sits in the drain, so its drop lowers M23's drain voltage and not its gate-source voltage, and M23 stays saturated at slow_cold.
   * - towgain_out
     - R2, res_high_po 1.41/3.5 (1.06 kOhm at tt in an operating point of R2 alone with the kit's model, run by hand and not committed), in series with R1, shorted by M22, nfet_01v8_lvt 20/0.5 (gate lpb), beside M23, pfet_01v8_lvt 40/0.5 (gate lp); M24 and M25, 1/0.5, make lpb
     - R2 joins Rz, which moves the zero of Rz and Cc down with the lower gm6. At full power the gate's on-resistance is counted in Rz, and R1 is shorter by it (note 47 of the design notes).

The bench's 10 uA reference enters through the ibias pin and is not halved, so the supply with lp high is 10 uA + (I - 10 uA) / 2, 190.5 uA at tt against 367.9 uA at full power, under the 210 uA of lp_supply_current. gm1 and the auxiliary amplifiers' unity-gain frequencies halve, so the unity-gain bandwidth falls to 8.35 MHz at tt and 7.13 MHz at slow_hot, and the auxiliary ratios rise to 5.71 or more. The phase margin is 59.05 deg or more, the DC gain 135.6 dB or more, and PSRR at 100 kHz 35.03 dB or more, about 6 dB under full power with the lower loop gain. Slew rate and closed-loop bandwidth halve (the model bench of the same run reads a rising slew of 8.86 V/us and 4.46 V/us at tt, and a falling slew of 5.69 V/us and 2.82 V/us), so a 0.5 V step settles in 905 ns at slow_hot. ``make headroom`` records every first-stage margin with lp high beside full power (records/headroom.txt): the least is 59.4 mV with lp high, at the mirror at fast_cold, and 71.5 mV at full power, over the 50 mV that the record's target requires.

pd overrides lp, so a stage may wake from power-down straight into the mode, where vbp settles more slowly at half current. The wake-up then takes 1.05 us to 1.21 us with out within 119.8 mV of vcm (section 6.3). A change of lp at rest moves out from vcm by at most 47.2 mV, and out is back within 1 mV of its final value 0.32 us to 0.41 us after either edge (the same run, row mode_switch, the slower edge, with the excursion from its post.log at each corner). Each edge is judged as a start-up, so an auxiliary amplifier that rails on an edge gives no figure. The model follows lp with a second parameter set (section 5).

7. Layout
=========

Every leaf is drawn by a Magic script in layout/ that places the kit's device generators. The procedures that every script uses (a box, a via stack, a port label, a tap strip, a device call) are in layout/helpers.tcl, which each script sources; that file draws no device and routes nothing. The input pair is common centroid in two rows of 24 fingers of 10/1 (ABBA over BAAB) with dummies behind diffusion breaks, the tail in two parts beside it, the mirror in two rows of eight 5.5/5 fingers (ABBAABBA over BAABBAAB), and the PMOS sources one row ABBAABBAAB of twenty 10/2 fingers along vdd. The auxiliary pairs and mirrors are ABBA with dummies. In towgain_bias the reference M1, the second diode M23 of the low-power mode and the vbn copies M2 and M5 are one row of equal 2.5/2 fingers between dummies (M2, M1, M1, M23, M23, M5), with the mode switch M24 over the left dummy, R1 folded as five segments of 0.69/7.32 beside the series switch M11 and M18, the vbo copy of the vbp stack in the PMOS row, and the switches and the inverter at the row ends. towgain_out has M6 as 30 fingers of 10/0.25 in one row under vdd with its replica M31 beside it in the same orientation, the Rz switch with the gate across R2 beside it and R2 over R1 between the M6 gate strap and the top plates of Cc, the wake-up logic, the precharge gates and the small sinks under M6, M7 as nine fingers over vss, and Cc as four 29.8 um MIM units in two rows, whose bottom plates are on out. towgain_fbnet is one row of seven units of one geometry, a dummy at each end and Rin in the middle (D F F I F F D), so that a linear gradient cancels in Rf / Rin, with in, sum and out leaving from one side. The macro towgain_g4 joins the six leaves in one layout, described below. The sizes of the cells are given in the following table, the areas as ``signoff run --release`` of each cell's configuration prints them (CELL.area_um2).

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - height
     - area
   * - towgain_bias
     - 47.5 um
     - 14.3 um
     - 678.8 um2
   * - towgain_fc
     - 55.0 um
     - 56.0 um
     - 3077.3 um2
   * - towgain_boost_p
     - 19.4 um
     - 17.9 um
     - 348.4 um2
   * - towgain_boost_n
     - 15.9 um
     - 19.0 um
     - 302.2 um2
   * - towgain_out
     - 86.3 um
     - 61.6 um
     - 5317.3 um2
   * - towgain_fbnet
     - 115.4 um
     - 16.0 um
     - 1849.9 um2
   * - towgain_g4 (macro)
     - 182.3 um
     - 109.5 um
     - 19964 um2

.. image:: layout/towgain_bias.png

.. image:: layout/towgain_fc.png

.. image:: layout/towgain_boost_p.png

.. image:: layout/towgain_boost_n.png

.. image:: layout/towgain_out.png

.. image:: layout/towgain_fbnet.png

.. image:: layout/towgain_g4.png

The macro towgain_g4 is the cell that a receiver places. layout/towgain_g4.tcl places the six leaves at fixed coordinates, with no router or placer, and draws the straps between their ports, a vdd rail along the top and a vss rail along the bottom, and the eight pins on metal. The leaves sit as given in the following table (origins after the turn, in um).

.. list-table::
   :header-rows: 1

   * - leaf
     - origin
     - turn
   * - towgain_fc
     - 8.0, 23.5
     - none
   * - towgain_fbnet
     - 120.9, 20.53
     - 180 deg
   * - towgain_boost_n
     - 85.0, 49.0
     - 270 deg
   * - towgain_out
     - 96.0, 23.5
     - none
   * - towgain_bias
     - 0.0, 89.0
     - none
   * - towgain_boost_p
     - 54.88, 89.0
     - none

towgain_fc sits about 33 um from towgain_out and its vdd drop, with towgain_boost_n and the column of bias lines between them. The sum node runs about 16 um straight up from the head of the network to the pair's inn. The bias lines run in a channel over towgain_fc on tracks 1.1 um apart, because at 0.8 um vbp took 29.1 fF of strap, most of it to vcp (towgain/wireloads.py on ``signoff extract`` of that first drawing, not committed). The pins lie as follows: vdd on the top rail, vss on the bottom rail, ibias, lp, pd and vcm on the left edge, in and out on the right edge. lp runs on a channel track of its own to towgain_bias and down a column to towgain_out, and vcm runs on metal3 and metal4 past the sp trunks of towgain_fc to the cm pin of towgain_out. The leaves fill 58% of the macro's area. Each leaf is read with its devices flattened into it (note 43 of the design notes).

Every strap between two leaves is compared with the wire load that the sheets give its net and that signoff/towgain.toml simulates. A strap's capacitance is the net's total in the macro's flat extraction less its parts in the leaves' own extractions, with couplings counted on both nets. The wiring row of signoff/towgain_g4.toml holds the largest excess at 0 fF, and the comparison is given in the following table (records/wire_loads.txt, from ``make records/wire_loads.txt``, the same figures as the wiring bench of ``signoff run signoff/towgain_g4.toml --release``). pd, pdb and lp carry no signal at idle and have no load.

.. list-table::
   :header-rows: 1

   * - net
     - strap
     - load of the sheet
   * - gp, gn
     - 3.48 fF, 1.79 fF
     - 8 fF each
   * - sp_l, sp_r, sn_l, sn_r
     - 3.61 fF, 3.14 fF, 1.18 fF, 1.08 fF
     - 6 fF each
   * - sum
     - 3.10 fF
     - 10 fF
   * - out1
     - 4.24 fF
     - 30 fF
   * - vbn
     - 16.66 fF
     - 40 fF
   * - vbp, vcn, vcp, vbo
     - 24.69 fF, 15.06 fF, 21.41 fF, 17.76 fF
     - 30 fF each
   * - vcm (inp), to the cm pin of towgain_out
     - 8.89 fF
     - 30 fF
   * - out
     - 21.63 fF
     - 50 fF

The macro's LVS reference is a netlist of the same sheets without their ideal wire loads, which carry lvs_ignore and are left out when xschem netlists with its lvs_ignore variable set (build/xschem/lvs/towgain_g4.spice). The simulation netlists keep them.
Each auxiliary MIM was made smaller by the capacitance extracted on its output net, by the wiring and drain of its power-down switch, and by the gate capacitance that the wider cascodes of the re-split first stage add to gp and gn (5.40 um and 5.14 um squares, note 35 of the design notes). The ratios at slow_cold are 5.16 (boost_p) and 5.32 (boost_n) with every leaf extracted, and 5.87 and 5.71 with lp high (records/aux_ratio.txt).

A receiver places the macro from its LEF abstract, which make writes with Magic from the macro's GDS to build/lef/towgain_g4.lef (lef/abstract.tcl). Each pin is the labelled area on its own metal, and vdd and vss are marked as power and ground. Every other shape, the rest of each pin's net included, lies under an obstruction that covers the extent of its layer. The abstract is 182.32 um by 109.5 um, the size of the layout (the lef check of ``signoff run signoff/towgain_g4.toml --release``). The lef check of signoff/towgain_g4.toml compares it with the layout, and tests/test_lef.py holds its pins to the ports of the LVS netlist and to the metals of the pin table of section 2.

8. Verification
===============

Every figure comes from ngspice with the kit's combined models. The configurations in signoff/, listed in the following table, are run whole by ``signoff run --release`` in CI.

.. list-table::
   :header-rows: 1

   * - configuration
     - kind
     - what it checks
   * - signoff/towgain.toml
     - models
     - every row of the specification and the project's rows (model_ugbw, pd_current, wakeup, wake_swing, mode_switch and the rows of the low-power mode) at the five corners, with every leaf extracted, the model bench with both parameter sets and four planted circuit faults
   * - signoff/towgain_bias.toml
     - analog
     - DRC (the kit's KLayout deck and Magic), LVS, extraction and psrr on towgain_bias extracted
   * - signoff/towgain_fc.toml
     - analog
     - DRC, LVS, extraction and the DC gain on towgain_fc extracted, with a planted layout fault
   * - signoff/towgain_boost_p.toml
     - analog
     - DRC, LVS, extraction and the boosting-loop phase margin on towgain_boost_p extracted
   * - signoff/towgain_boost_n.toml
     - analog
     - DRC, LVS, extraction and the boosting-loop phase margin on towgain_boost_n extracted
   * - signoff/towgain_out.toml
     - analog
     - DRC, LVS, extraction and the phase margin on towgain_out extracted
   * - signoff/towgain_fbnet.toml
     - analog
     - DRC, LVS, extraction and the settling of the gain-of-4 stage on towgain_fbnet extracted
   * - signoff/towgain_g4.toml
     - analog
     - DRC, LVS, extraction of the macro and of the six leaves, the macro's LEF abstract against its layout, the settling of the gain-of-4 stage on the macro's whole flat extraction, and the wiring row (DR19)

The offset row is a fixed-seed mismatch run of 30 samples at tt. ``make records`` repeats it with 300 samples (0.65 mV from ``signoff sim signoff/towgain.toml offset --corner tt --samples 300``, records/offset_300.txt). ``make crossings`` runs the shortest bench of each block, the power-down and wake-up benches among them, at five crossings of the specification's ranges (slow and cold at 1.62 V and 1.98 V, fast and hot at 1.62 V, and each transistor corner with the opposite passive corner), with every leaf extracted. Every block works there and every row holds, the rows of the low-power mode included (records/crossings.txt), the least boost_p loop margin being 53.7 deg with slow transistors at -40 C and low resistors and capacitors. The wake-up moves out from vcm by at most 122.3 mV there, where the latch of the earlier wake-up gave 816 mV with fast transistors at 85 C on 1.62 V (notes 42 and 48 of the design notes). ``make records`` also writes records/powerdown_paths.txt, the supply paths of the stage with pd high on the sheets and on the extracted leaves, with lp low and with lp high (note 31 of the design notes).

The planted faults are patches that signoff applies to a copy of the project. Each must turn a passing check into a failing one. The figures are those of the faults check of ``signoff run signoff/towgain.toml --release``.

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - caught by
   * - tests/faults/boost_p_inputs_swapped.patch
     - ref and reg of towgain_boost_p exchanged in towgain_amp, so the PMOS boosting loop is positive
     - dc_gain at tt, fast_cold and fast_hot (69.5 dB to 72.9 dB), with no figure at slow_cold and slow_hot
   * - tests/faults/cc_twice_area.patch
     - Cc of towgain_out drawn at twice its area (eight 29.8 um MIM units) in the sheet and the layout
     - model_ugbw, the GBW of the refitted model, which falls to 8.45 MHz at fast_hot
   * - tests/faults/reference_switch_left_out.patch
     - the series switch of the ibias pin left out of towgain_bias, in the sheet and the layout
     - pd_current, at every corner (9993 nA to 10390 nA)
   * - tests/faults/mode_switch_gate_to_vss.patch
     - the gate of the mode switch M24 of towgain_bias tied to vss instead of lp, in the sheet and the layout, so lp never halves the current
     - lp_supply_current at tt, 367.9 uA against 210 uA
   * - tests/faults/pair_drain_strap_crossed.patch
     - one drain strap of the common-centroid pair landed on the other side's net
     - lvs of signoff/towgain_fc.toml

The following were not run. The noise figures come from .noise, not from a transient, and the noise, offset and two-tone runs were made at full power only. The mode's rows run the benches of the full-power rows with lp high at the five corners, and the crossings run at full power. The extraction is capacitance only. signoff/towgain.toml simulates the six leaves extracted with the sheet's wire loads between them, and only the settling row is simulated on the macro's whole extraction. The only distortion run on the transistors is the two-tone record of section 6.1 at tt; the filter's two-tone record uses the model alone, and no periodic steady-state analysis was run. The model's power-down is a supply current and a released output, with no wake-up transient of its own, and its change of lp is a smooth blend of the two parameter sets, with no transient of the mode change.

One figure is missed and listed in signoff/pending, after three recorded attempts. The input noise stretch row (at most 20 nV/rtHz at 100 kHz) is met at tt with 19.17 nV/rtHz and at both cold corners, and missed at slow_hot with 21.58 nV/rtHz and at fast_hot with 21.31 nV/rtHz (``signoff run signoff/towgain.toml --release``); section 3.1 gives its budget by device. A stretch row gates nothing, so every configuration ends in SIGNOFF PASS under ``--release``. The project's wake_swing row, missed at two corners before the precharge of Cc (notes 36 and 48 of the design notes), is met at every corner.

The start-up row is met with 0.13 us (fast_hot) to 0.24 us (slow_hot), 0.16 us at tt. With pd at vss, M18 of towgain_bias conducts from the start of the supply ramp, so the reference no longer waits for the pdb inverter and the series switch M11, and the bench's ideal 10 uA source no longer drives the ibias pin far above the rail (4.7 V at tt before M18): the startup bench prints the pin's highest voltage during the ramp, 1.14 V at tt and at most 1.28 V at slow_cold (``signoff run signoff/towgain.toml --release``, startup, pin_max_v).

9. Comparison
=============

The following table compares towgain with the amplifier in Design of an Amplifier for Sensor Interfaces (Performance Summary), its high-speed mode beside towgain at full power and its low-speed mode beside towgain with lp high, in the same units. towgain's figures are at tt from ``signoff run signoff/towgain.toml --release`` with every leaf extracted, with the worst corner in parentheses, and the 300-sample offset from ``make records``. The reference's are as its summary gives them.

.. list-table::
   :header-rows: 1

   * - figure
     - towgain, full power
     - reference, high-speed mode
     - towgain, lp high
     - reference, low-speed mode
   * - supply
     - 1.8 V
     - 3.0 V
     - 1.8 V
     - 3.0 V
   * - supply current
     - 367.9 uA (bias and network included)
     - 210 uA
     - 190.5 uA (bias and network included)
     - 23 uA
   * - DC gain
     - 148.8 dB (142.0 dB at the worst corner)
     - 143 dB
     - 144.2 dB (135.6 dB at the worst corner)
     - 155.4 dB
   * - GBW into 10 pF
     - 16.8 MHz (13.9 MHz at the worst corner)
     - 7.98 MHz
     - 8.35 MHz (7.13 MHz at the worst corner)
     - 0.86 MHz
   * - phase margin
     - 73.6 deg (60.2 deg at the worst corner)
     - 41 deg
     - 71.7 deg (59.1 deg at the worst corner)
     - 67 deg
   * - settling
     - 382 ns to 0.01% of a 0.5 V step (395 ns at the worst corner)
     - 150 ns
     - 633 ns (905 ns at the worst corner)
     - 2700 ns
   * - noise at 100 kHz
     - 19.2 nV/rtHz (21.6 nV/rtHz at the worst corner)
     - 15.2 nV/rtHz
     - not run
     - 51.7 nV/rtHz
   * - offset sigma
     - 0.66 mV (30 seeds), 0.65 mV (300 seeds)
     - 1.95 mV (100 runs)
     - not run
     - 4.37 mV (100 runs)

At full power towgain has about twice the bandwidth into the same load at a lower supply and a larger phase margin, for 75% more supply current, and its input noise is higher than the reference's. The reference's low-speed mode cuts its current by nine and its bandwidth by nine, where towgain's mode halves both, so the two modes serve different channel widths. The settling times are not to the same accuracy, since the summary does not give the reference's.

# towgain

towgain is a gain-boosted two-stage operational amplifier for the baseband of low-IF receivers on SKY130. It runs from one rail of 1.62 V to 1.98 V over -40 C to 85 C and drives a 10 pF ADC load as an inverting stage of gain 4. The first stage is an NMOS-input folded cascode whose two output-side cascodes are each regulated by an auxiliary amplifier, so the output resistance at out1 is multiplied from both the PMOS and the NMOS side. A PMOS common-source second stage with a Miller capacitor and a nulling resistor follows. A power-down pin turns the whole amplifier off between receive bursts, a low-power pin halves every branch current for a narrow channel, and every leaf is drawn in Magic and signed off on its extraction. The gain-of-4 stage is drawn as one macro, with a LEF abstract from which a receiver places it.

```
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
```

## 1. Pins

The amplifier cell towgain_amp has the eight pins below, in this order. The gain-of-4 stage towgain_g4 has vdd, vss, ibias, vcm, in, out, pd and lp, with the feedback network between in, its inner sum node and out.

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |
| ibias | input | 10 uA bias current, sourced into the pin from vdd, open in power-down |
| inp | input | non-inverting input, at vcm (1.0 V) in the application; out is held at inp after pd falls until the output stage is released |
| inn | input | inverting input |
| out | output | 0.75 V to 1.25 V with every device saturated, 10 pF ADC load, high impedance in power-down |
| pd | input | power-down, active high, CMOS levels between vss and vdd, tied to vss where the amplifier stays on |
| lp | input | low-power mode, active high, CMOS levels between vss and vdd, tied to vss where the amplifier runs at full power |

pd and lp set the three states of the following table, with the figures of `signoff run signoff/towgain.toml --release` over its five corners (rows supply_current, ugbw, pd_current and their lp rows, and lp_settling). pd overrides lp, and a stage may wake from power-down straight into either mode.

| pd | lp | state |
|---|---|---|
| low | low | full power: 367.9 uA at tt, unity-gain bandwidth 13.87 MHz or more |
| low | high | low power: every branch current halved, 190.5 uA at tt, unity-gain bandwidth 7.13 MHz or more, settling within 905 ns |
| high | either | power-down: the ibias pin open, 330.1 nA or less from vdd and through the pin together |

With lp high a second diode of towgain_bias, equal to the reference diode M1, joins it through a low-Vt switch in its drain, so the 10 uA of the ibias pin sets vbn at 5 uA a finger and every copy of vbn, vbp, vcn, vcp and vbo runs at half its current. The bench's 10 uA is not halved, so the supply at lp is 10 uA + (I - 10 uA) / 2. A res_high_po segment of Rz (R2, 1.06 kOhm at tt in an operating point of R2 alone with the kit's model, run by hand and not committed), shorted at full power by a low-Vt transmission gate, moves the zero of Rz and Cc with the lower gm6. Every row of the mode is listed in section 2 beside its full-power figure, and doc/curves/openloop_lp.png gives the open-loop curves of both modes at tt. A change of lp moves out from vcm by at most 47.2 mV, and out is back within 1 mV of its final value within 0.41 us of either edge (the same run, row mode_switch, and its post.log at each corner for the excursion).

With pd high the ibias pin opens, the bias lines and both boosted cascode gates are held at the rails that turn their devices off, and out1 is pulled to vdd. The stage then takes 0.13 nA to 330.1 nA from vdd and through the ibias pin together, the most at fast_hot through the low-Vt switches of Rz (`signoff run signoff/towgain.toml --release`, rows pd_current and lp_pd_current, at its five corners). After pd falls, the output stage is released once vbo, the last bias line to come up, passes the threshold of a skewed inverter, that is once the first stage is biased. Until then out is held at inp, out1 at vdd, and Cc's plate at a replica of M6 at its working current density, so Cc is already charged to out1's working level less vcm when it joins out1. The stage wakes within 0.76 us at full power and 1.21 us with lp high, and out moves from vcm by at most 134.0 mV at full power and 119.8 mV with lp high (the same run, rows wakeup, wake_swing, lp_wakeup and lp_wake_swing). A reference that feeds ibias must saturate against vdd when the pin opens, as a PMOS mirror does, and the source of inp must take the precharge charge of Cc in that time. That charge scales with Cc, which follows the kit's MIM corner, and with the distance of out1's working level from vcm, and the macro's wiring to Cc's plate and the input pair add to it. At slow_cold it exceeds 3.2 pC, the drawn 7.2 pF times that distance (out1 at 0.56 V in the openloop bench of the same run), and at 1.62 V and 85 C with fast transistors it is larger again, because Cc is not discharged in power-down there. Section 6.3 of the datasheet gives the switches and the wake-up order, and doc/curves/wakeup.png the wake-up at tt.

## 2. Results

The tables below are generated by `make tables` from the results of `signoff run` on every configuration in signoff/, and are the same as those of the datasheet, doc/datasheet.rst.

<!-- results: begin -->
<!-- Generated by towgain/datasheet.py from build/signoff/towgain/spec/values.csv, build/signoff/towgain_bias/spec/values.csv, build/signoff/towgain_fc/spec/values.csv, build/signoff/towgain_boost_p/spec/values.csv, build/signoff/towgain_boost_n/spec/values.csv, build/signoff/towgain_out/spec/values.csv, build/signoff/towgain_fbnet/spec/values.csv and build/signoff/towgain_g4/spec/values.csv, with the verdicts of their report.json. Do not edit by hand. -->

Every row of the specification, and each row of the project's own, is listed below as measured by `signoff run signoff/towgain.toml --release` (signoff 1.6c, verdict PASS), with its least, typical and greatest value over the corners tt, slow_cold, slow_hot, fast_cold and fast_hot.

| row | parameter | limit | min | typ (tt) | max | worst at | source | status |
|---|---|---|---|---|---|---|---|---|
| `dc_gain` | open-loop DC gain at 1.0 V output, loaded by the feedback network | at least 95 dB | 142.0 dB | 148.8 dB | 149.5 dB | fast_hot | extracted layout | met |
| `ugbw` | unity-gain bandwidth into 10 pF plus the feedback network | at least 10 MHz | 13.87 MHz | 16.84 MHz | 22.01 MHz | fast_hot | extracted layout | met |
| `phase_margin` | phase margin in unity-gain feedback, 10 pF plus the feedback network | at least 55 deg | 60.24 deg | 73.64 deg | 84.97 deg | fast_hot | extracted layout | met |
| `boost_n_phase_margin` | phase margin of the loop that boosts the NMOS cascode | at least 50 deg | 58.36 deg | 62.89 deg | 66.30 deg | fast_cold | extracted layout | met |
| `boost_p_phase_margin` | phase margin of the loop that boosts the PMOS cascode | at least 50 deg | 55.35 deg | 57.16 deg | 58.38 deg | slow_cold | extracted layout | met |
| `boost_n_ugf_ratio` | unity-gain frequency of the PMOS-input auxiliary amplifier over the main GBW | at least 4 x | 5.323 x | 6.934 x | 8.474 x | slow_cold | extracted layout | met |
| `boost_p_ugf_ratio` | unity-gain frequency of the NMOS-input auxiliary amplifier over the main GBW | at least 4 x | 5.160 x | 6.430 x | 7.597 x | slow_cold | extracted layout | met |
| `psrr` | input-referred rejection of VDD at 100 kHz in the gain-of-4 stage | at least 34 dB | 41.05 dB | 43.27 dB | 45.72 dB | slow_hot | extracted layout | met |
| `offset` | input offset sigma from fixed-seed mismatch | at most 2 mV |  | 0.6640 mV |  | tt only, sigma of 30 samples | extracted layout | met |
| `settling` | 0.5 V output step at a gain of 4 settling to 0.01% of its final value | at most 1000 ns | 366.8 ns | 381.9 ns | 394.7 ns | slow_cold | extracted layout | met |
| `supply_current` | VDD current at idle, bias current and feedback network included | at most 400 uA |  | 367.9 uA |  | tt only | extracted layout | met |
| `function_typical` | settled gain of the gain-of-4 stage against the resistor ratio | at most 0.01 % |  | 1.910e-05 % |  | tt only | extracted layout | met |
| `function` | settled gain of the gain-of-4 stage against the resistor ratio | at most 0.01 % | 1.728e-05 % | 1.910e-05 % | 1.094e-04 % | fast_hot | extracted layout | met |
| `startup` | from the supply ramp's end until the output holds within 1 mV of its final value | at most 10 us | 0.1310 us | 0.1639 us | 0.2418 us | slow_hot | extracted layout | met |
| `model_gbw` | GBW of the Verilog-A model against the transistors at the same corner | at most 10 % | 0.05366 % | 0.9215 % | 2.116 % | slow_hot | model against extracted layout | met |
| `noise` | amplifier input noise at 100 kHz from .noise, feedback network excluded | at most 20 nV/rtHz | 17.03 nV/rtHz | 19.17 nV/rtHz | 21.58 nV/rtHz | slow_hot | extracted layout | stretch missed |
| `dc_gain_typical` | open-loop DC gain at the typical corner | at least 110 dB |  | 148.8 dB |  | tt only | extracted layout | stretch met |
| `model_ugbw` | unity-gain bandwidth of the Verilog-A model fitted at the corner | at least 10 MHz | 13.62 MHz | 16.69 MHz | 22.02 MHz | fast_hot | model against extracted layout | met, project row |
| `pd_current` | current from vdd and through the ibias pin with pd high | at most 1000 nA | 0.1308 nA | 1.252 nA | 330.1 nA | fast_hot | extracted layout | met, project row |
| `wakeup` | from pd falling until out holds within 1 mV of its final value, slower of two starts | at most 2 us | 0.6783 us | 0.6783 us | 0.7622 us | slow_cold | extracted layout | met, project row |
| `wake_swing` | largest distance of out from vcm between pd falling and the end of the wake-up, both starts | at most 250 mV | 91.25 mV | 114.8 mV | 134.0 mV | fast_cold | extracted layout | met, project row |

A model row compares the Verilog-A model with the transistors of the extracted layout at the same corner. A row that the specification sets at one corner gives its value under typ alone, and a mismatch row gives the statistic of its samples. A project row (model_ugbw, pd_current, wakeup and wake_swing) is the project's own and goes beyond the specification, whose locked limits hold the other rows. A row is met when every value holds its limit. Stretch rows gate nothing, and a row is not measured when the run left no value for it.

Each row of the low-power mode, run by `signoff run signoff/towgain.toml --release` with lp high, is listed below beside the full-power row of the same figure in the same run. Every row of the mode is the project's own, and its source is that of the table above.

| row | limit | full power, typ (tt) | full power, worst | lp, min | lp, typ (tt) | lp, max | lp, worst at | status |
|---|---|---|---|---|---|---|---|---|
| `lp_model_gbw` | at most 10 % | 0.9215 % | 2.116 % | 0.09108 % | 1.133 % | 2.032 % | fast_hot | met, project row |
| `lp_model_ugbw` | at least 5 MHz | 16.69 MHz | 13.62 MHz | 7.136 MHz | 8.259 MHz | 11.05 MHz | fast_hot | met, project row |
| `lp_supply_current` | at most 210 uA | 367.9 uA |  |  | 190.5 uA |  | tt only lp=1 | met, project row |
| `lp_dc_gain` | at least 95 dB | 148.8 dB | 142.0 dB | 135.6 dB | 144.2 dB | 144.9 dB | fast_hot lp=1 | met, project row |
| `lp_ugbw` | at least 5 MHz | 16.84 MHz | 13.87 MHz | 7.132 MHz | 8.354 MHz | 10.99 MHz | slow_hot lp=1 | met, project row |
| `lp_phase_margin` | at least 55 deg | 73.64 deg | 60.24 deg | 59.05 deg | 71.65 deg | 85.77 deg | fast_hot lp=1 | met, project row |
| `lp_boost_p_phase_margin` | at least 50 deg | 57.16 deg | 55.35 deg | 57.99 deg | 61.20 deg | 62.61 deg | slow_cold lp=1 | met, project row |
| `lp_boost_n_phase_margin` | at least 50 deg | 62.89 deg | 58.36 deg | 58.03 deg | 61.87 deg | 64.66 deg | fast_cold lp=1 | met, project row |
| `lp_boost_p_ugf_ratio` | at least 4 x | 6.430 x | 5.160 x | 5.872 x | 7.614 x | 8.605 x | slow_cold lp=1 | met, project row |
| `lp_boost_n_ugf_ratio` | at least 4 x | 6.934 x | 5.323 x | 5.712 x | 7.619 x | 8.735 x | slow_cold lp=1 | met, project row |
| `lp_psrr` | at least 30 dB | 43.27 dB | 41.05 dB | 35.03 dB | 37.26 dB | 39.77 dB | slow_hot lp=1 | met, project row |
| `lp_settling` | at most 2000 ns | 381.9 ns | 394.7 ns | 403.3 ns | 633.0 ns | 904.8 ns | slow_hot lp=1 | met, project row |
| `lp_pd_current` | at most 1000 nA | 1.252 nA | 330.1 nA | 0.1310 nA | 1.253 nA | 330.0 nA | fast_hot lp=1 | met, project row |
| `lp_wakeup` | at most 2 us | 0.6783 us | 0.7622 us | 1.054 us | 1.064 us | 1.212 us | slow_cold lp=1 | met, project row |
| `lp_wake_swing` | at most 250 mV | 114.8 mV | 134.0 mV | 70.11 mV | 100.2 mV | 119.8 mV | fast_cold lp=1 | met, project row |
| `mode_switch` | at most 2 us |  |  | 0.3221 us | 0.3747 us | 0.4093 us | fast_hot | met, project row |

Each drawn cell also has a configuration of kind analog, whose run simulates its row with that cell extracted from its layout and every other cell of the bench from its schematic (extracted cell). The macro towgain_g4 has one too, whose benches simulate its whole flat extraction, every leaf and strap included (extracted macro).

| run | cell | row | limit | worst | corner | source | status | verdict |
|---|---|---|---|---|---|---|---|---|
| `signoff run signoff/towgain_bias.toml --release` | towgain_bias | `psrr` | at least 34 dB | 41.34 dB | slow_hot | extracted cell | met | PASS |
| `signoff run signoff/towgain_fc.toml --release` | towgain_fc | `dc_gain` | at least 95 dB | 142.4 dB | fast_hot | extracted cell | met | PASS |
| `signoff run signoff/towgain_boost_p.toml --release` | towgain_boost_p | `boost_p_phase_margin` | at least 50 deg | 57.02 deg | slow_cold | extracted cell | met | PASS |
| `signoff run signoff/towgain_boost_n.toml --release` | towgain_boost_n | `boost_n_phase_margin` | at least 50 deg | 59.11 deg | fast_cold | extracted cell | met | PASS |
| `signoff run signoff/towgain_out.toml --release` | towgain_out | `phase_margin` | at least 55 deg | 60.99 deg | fast_hot | extracted cell | met | PASS |
| `signoff run signoff/towgain_fbnet.toml --release` | towgain_fbnet | `settling` | at most 1000 ns | 378.5 ns | slow_cold | extracted cell | met | PASS |
| `signoff run signoff/towgain_g4.toml --release` | towgain_g4 | `settling` | at most 1000 ns | 393.6 ns | slow_cold | extracted macro | met | PASS |
| `signoff run signoff/towgain_g4.toml --release` | towgain_g4 | `wiring_excess` | at most 0 fF | 0 fF | tt | extracted macro | met | PASS |
<!-- results: end -->

In these six configurations only the named cell is extracted. `make crossings` runs the shortest bench of each block, the power-down and wake-up benches among them, with every leaf extracted, at five crossings of the specification's ranges (slow and cold at 1.62 V and 1.98 V, fast and hot at 1.62 V, and each transistor corner with the opposite passive corner). Every block works there and every row holds, the rows of the low-power mode included, as records/crossings.txt shows; the thinnest figure is the boost_p loop margin, 53.7 deg with slow transistors at -40 C and low resistors and capacitors. The wake-up moves out from vcm by at most 122.3 mV there, where it moved out by 816 mV with fast transistors at 85 C on 1.62 V before Cc was precharged (notes 42 and 48 of the design notes).

The open items, with their reasons, are listed in signoff/pending, which CI prints. The limits are an unchanged copy of the locked file in signoff/towgain.limits.toml. The rows pd_current, wakeup and wake_swing, like model_ugbw, are the project's own, beyond the specification, as are mode_switch and the rows of the low-power mode, which the second table gives beside their full-power rows.

One figure is missed, after three recorded attempts. The noise stretch row is met at tt with 19.17 nV/rtHz and at both cold corners, and missed at slow_hot (21.58 nV/rtHz) and fast_hot (21.31 nV/rtHz) in `signoff run signoff/towgain.toml --release`; it gates nothing, and doc/noise_budget.rst gives its budget by device from records/noise_budget.txt. wake_swing, missed at slow_cold and fast_hot before Cc was precharged (notes 36 and 48 of the design notes), is met at every corner in both modes. Every configuration, signoff/towgain.toml included, ends in SIGNOFF PASS under `--release`.

## 3. Drawn cells

Each leaf is drawn by a short Magic script in layout/ that places the kit's device generators, and is joined to the others at the towgain_amp and towgain_g4 sheets. Its size, as `signoff run --release` of its configuration prints the area, and its picture are given below.

| cell | width | height | area | picture |
|---|---|---|---|---|
| towgain_bias | 47.5 um | 14.3 um | 678.8 um2 | doc/layout/towgain_bias.png |
| towgain_fc | 55.0 um | 56.0 um | 3077.3 um2 | doc/layout/towgain_fc.png |
| towgain_boost_p | 19.4 um | 17.9 um | 348.4 um2 | doc/layout/towgain_boost_p.png |
| towgain_boost_n | 15.9 um | 19.0 um | 302.2 um2 | doc/layout/towgain_boost_n.png |
| towgain_out | 86.3 um | 61.6 um | 5317.3 um2 | doc/layout/towgain_out.png |
| towgain_fbnet | 115.4 um | 16.0 um | 1849.9 um2 | doc/layout/towgain_fbnet.png |
| towgain_g4 (macro) | 182.3 um | 109.5 um | 19964 um2 | doc/layout/towgain_g4.png |

The procedures that every cell script uses (a box, a via stack, a port label, a tap strip, a device call) are in layout/helpers.tcl, which draws no device and routes nothing.

The macro towgain_g4 is the cell that a receiver places. layout/towgain_g4.tcl places the six leaves at fixed coordinates and draws their straps, a vdd rail along the top and a vss rail along the bottom, and the eight pins on metal: vdd and vss on the rails, ibias, lp, pd and vcm on the left edge, in and out on the right edge. towgain_fc sits about 33 um from towgain_out, and the sum node runs 16 um straight up from the network to the pair. signoff/towgain_g4.toml signs off the macro on its flat extraction, every leaf and strap included, against an LVS netlist of the same sheets without their ideal wire loads (build/xschem/lvs/towgain_g4.spice). It settles the 0.5 V step of the gain-of-4 stage in 364.9 ns (fast_cold) to 393.6 ns (slow_cold) over the five corners (`signoff run signoff/towgain_g4.toml --release`), beside 366.8 ns to 394.7 ns at the same corners for the six leaves extracted with the sheet's wire loads between them (`signoff run signoff/towgain.toml --release`). Its wiring row compares the capacitance of each strap between two leaves (the net's total in the macro less its parts in the leaves' own extractions) with the wire load that signoff/towgain.toml simulates on that net: every strap is under its load, the closest being sp_l with 3.61 fF against 6 fF, gp and gn carry 3.48 fF and 1.79 fF against 8 fF, and the strap from vcm to the cm pin of towgain_out 8.89 fF against 30 fF (records/wire_loads.txt, from `make records/wire_loads.txt`, and the wiring bench of `signoff run signoff/towgain_g4.toml --release`, whose capacitances hold at every corner). make also writes the macro's LEF abstract, build/lef/towgain_g4.lef, with Magic (lef/abstract.tcl): each pin on its own metal, the rest of the layout as obstructions, 182.32 um by 109.5 um as the lef check of `signoff run signoff/towgain_g4.toml --release` reads it. A receiver places the macro from it, and the lef check of signoff/towgain_g4.toml judges it against the layout.

## 4. Tools

The project needs the following tools on PATH.

| tool | use |
|---|---|
| xschem | netlists the schematics in xschem/ with the kit's xschemrc |
| magic, netgen | draw the layouts of layout/, extract them and match them to the schematics |
| klayout | the kit's DRC deck, and the layout pictures (its Python module) |
| ngspice | every bench, with the kit's combined models |
| openvaf | compiles the Verilog-A model model/towgain_amp.va for ngspice |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| python3 with venv | the measurement package towgain/ and its tests, in a virtual environment that make builds |
| make, patch | the build and the planted faults |

The SKY130 kit is read from $PDK_ROOT (sky130A). make installs numpy, scipy, pytest and matplotlib into build/venv from pyproject.toml.

## 5. Use

On a fresh machine these two commands build everything they need first. The first runs the tests, the second `signoff run` on every configuration in signoff/.

```
make test
make signoff
```

`bash .ci/run` does the same, and first installs any missing tool from Debian's packages (signoff and openvaf come with the machine, because Debian carries neither). CI runs `signoff run --release` on every configuration. While a block is designed, one bench runs at one corner with `signoff sim signoff/towgain.toml BENCH --corner tt`.

`make records` runs the sweeps that are too long for CI and writes their whole output, failures too, to records/. `make noise` writes the noise budget alone, records/noise_budget.txt and the table doc/noise_budget.rst of the datasheet.

| record | run |
|---|---|
| records/openloop_return.txt | openloop at tt with the network returned to its own source, then to inp |
| records/offset_300.txt | the offset row with 300 seeds |
| records/overload_step.txt | a 300 mV input overload step at slow_cold and tt, at full power and with lp high; with lp high at slow_cold the 1.2 V output step gives no settling figure within the step deck's 1.5 us window, and the record keeps that miss |
| records/headroom.txt | vds less vdsat of every first-stage device at the five corners at full power and with lp high, on the schematic, with the least margin of each mode; the target fails under 50 mV (`make headroom`) |
| records/crossings.txt | the shortest bench of each block at the five crossings of bench/crossings.toml (`make crossings`) |
| records/pair_dummies.txt | LVS of towgain_fc as drawn and with end dummies that share a drain strip |
| records/aux_ratio.txt | the auxiliary ratios at slow_cold with every leaf extracted |
| records/wire_loads.txt | the capacitance of each strap of the macro between two leaves against the sheet's wire load on the same net, from `signoff extract` of the macro and of the leaves |
| records/two_tone_g4.txt | two tones of 400 kHz and 500 kHz through the gain-of-4 stage at tt, 0.5 V peak-to-peak at out together, on the transistors with every leaf extracted and on the model fitted at tt in the same deck, with a coherent FFT (IM3 -82.9 dBc and -85.0 dBc) |
| records/noise_budget.txt | the input noise at 100 kHz by device group, thermal and flicker parts apart, at the five corners on the schematic, with the extracted total beside each (`make noise`, which also writes doc/noise_budget.rst) |
| records/noise_budget_first_plan.txt | the same record for the currents of the first plan, before the first stage was re-split |
| records/wake_swing_attempt_1.txt to records/wake_swing_attempt_3.txt | the wakeup bench on the schematic for each of the three attempts of note 36 of the design notes (at tt for the first, at tt, slow_cold and fast_hot for the second, at the five corners for the third), kept from before the precharge of Cc (note 48) |
| records/powerdown_paths.txt | every supply path of the stage with pd high and the devices held off on it, on the sheets and with the leaves extracted, with lp low and with lp high (`python3 -m towgain.paths`) |

`make filter` fits the model at every corner and records the channel filter on the model alone at tt and at the corner with the lowest fitted GBW, in records/filter_*.csv and records/filter_*.png. `make tables` writes the results tables of the datasheet and of this file from the runs that `make signoff` leaves, and `make curves` the typical curves of the datasheet from fresh runs at tt, with the filter curve drawn from the record of `make filter`.

`make pictures` draws the pictures of the drawn cells in doc/layout/ with KLayout's Python module ($PYTHON_EXE).

## 6. Layout of the project

| folder | contents |
|---|---|
| xschem/ | one hand-drawn schematic and symbol for each block |
| layout/ | one Magic script for each drawn cell, the helper procedures that each sources (helpers.tcl), and the picture script |
| lef/ | the Magic script that writes the LEF abstract of a drawn cell from its GDS |
| bench/ | the ngspice decks, one for each bench of signoff/towgain.toml, and the crossings configuration |
| model/ | the Verilog-A macromodel of towgain_amp |
| filter/ | the fourth-order channel filter made of four model instances, with its design equations |
| towgain/ | raw file reader, loop, settling, start-up, supply and power-down measurements, the post scripts of the benches, the model bench and its fit, the check of the supply paths in power-down, the filter record, and the datasheet's tables and curves |
| tests/ | pytest tests, with the inputs that they write in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the list of open items |
| doc/ | the datasheet with its generated tables, typical curves and layout pictures, the design review table and the design notes |
| records/ | output of the longer sweeps of `make records` |

towgain contains no logic, so it has no logic testbench and no OpenROAD flow.

Nothing that the build makes is committed, except the generated tables and plots of doc/ and records/, each of which names its generator. make writes the netlists to build/xschem/, the compiled model to build/model/, the layouts to build/layout/, the macro's LEF abstract to build/lef/, the probe netlist of the boost benches to build/bench/ and the virtual environment to build/venv/.

# towgain

towgain is a gain-boosted two-stage operational amplifier for the baseband of low-IF receivers on SKY130. It runs from one rail of 1.62 V to 1.98 V over -40 C to 85 C and drives a 10 pF ADC load as an inverting stage of gain 4. The first stage is an NMOS-input folded cascode whose two output-side cascodes are each regulated by an auxiliary amplifier, so the output resistance at out1 is multiplied from both the PMOS and the NMOS side. A PMOS common-source second stage with a Miller capacitor and a nulling resistor follows.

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

## 1. Results

The table gives the worst figure of each row over the five corners of the locked limits (tt, slow_cold, slow_hot, fast_cold, fast_hot), from `signoff run signoff/towgain.toml` with the corner named beside it. towgain_fc, towgain_boost_p and towgain_boost_n are drawn in Magic and simulated from their extracted layouts (the extracted core). towgain_bias, towgain_out, towgain_fbnet and the two upper levels are simulated from their schematics, with estimated loads on the wires between blocks. signoff prints such a row as met on the schematic, because some of its cells are schematics.

| row | limit | worst | corner of the worst | netlist | status |
|---|---|---|---|---|---|
| open-loop DC gain | at least 95 dB | 144.1 dB | fast_hot | extracted core | met |
| unity-gain bandwidth | at least 10 MHz | 12.56 MHz | slow_hot | extracted core | met |
| phase margin, unity gain | at least 55 deg | 60.9 deg | fast_hot | extracted core | met |
| boost_n loop phase margin | at least 50 deg | 63.1 deg | fast_cold | extracted core | met |
| boost_p loop phase margin | at least 50 deg | 56.3 deg | fast_cold | extracted core | met |
| boost_n unity-gain frequency over GBW | at least 4 | 5.60 | slow_cold | extracted core | met |
| boost_p unity-gain frequency over GBW | at least 4 | 5.14 | slow_cold | extracted core | met |
| PSRR at 100 kHz, gain of 4 | at least 34 dB | 40.7 dB | slow_hot | extracted core | met |
| input offset sigma, 30 seeds | at most 2 mV | 1.01 mV | tt | extracted core | met |
| settling of 0.5 V steps to 0.01%, slower edge | at most 1000 ns | 385.8 ns | slow_hot | extracted core | met |
| supply current | at most 400 uA | 345.9 uA | tt | extracted core | met |
| gain error against -4, typical | at most 0.01% | 1.9e-5 % | tt | extracted core | met |
| gain error against -4, worse edge | at most 0.01% | 3.2e-5 % | fast_hot | extracted core | met |
| start-up after the supply ramp | at most 10 us | 0.21 us | slow_hot | extracted core | met |
| model GBW error | at most 10% | not measured | | | open, no model yet |
| input noise at 100 kHz (stretch) | at most 20 nV/rtHz | 32.3 nV/rtHz | fast_hot | extracted core | missed after three attempts |
| DC gain at typical (stretch) | at least 110 dB | 148.8 dB | tt | extracted core | met |

Each drawn cell also has a configuration of kind analog, which checks its DRC (the kit's KLayout deck and Magic's full rules), its LVS and one row on its extracted layout at the five corners.

| configuration | cell | size | row | worst |
|---|---|---|---|---|
| signoff/towgain_fc.toml | towgain_fc | 48.0 um x 56.6 um | open-loop DC gain, at least 95 dB | 144.4 dB at fast_hot |
| signoff/towgain_boost_p.toml | towgain_boost_p | 19.4 um x 17.9 um | boosting-loop phase margin, at least 50 deg | 59.8 deg at fast_cold |
| signoff/towgain_boost_n.toml | towgain_boost_n | 15.7 um x 19.0 um | boosting-loop phase margin, at least 50 deg | 63.6 deg at fast_cold |

In these three configurations only the named cell is extracted. `make crossings` runs the shortest bench of each block, with the three cells extracted, at five crossings of the specification's ranges (slow and cold at 1.62 V and 1.98 V, fast and hot at 1.62 V, and each transistor corner with the opposite passive corner). Every block works there and every row holds, as records/crossings.txt shows. The thinnest figure there is the boost_p loop margin, 54.3 deg with slow transistors at -40 C and low resistors and capacitors.

The open items, with their reasons, are listed in signoff/pending, which CI prints. The limits are an unchanged copy of the locked file in signoff/towgain.limits.toml.

## 2. Tools

The project needs the following tools on PATH.

| tool | use |
|---|---|
| xschem | netlists the schematics in xschem/ with the kit's xschemrc |
| magic, netgen | draw the layouts of layout/, extract them and match them to the schematics |
| klayout | the kit's DRC deck, and the layout pictures (its Python module) |
| ngspice | every bench, with the kit's combined models |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| python3 with venv | the measurement package towgain/ and its tests, in a virtual environment that make builds |
| make, patch | the build and the planted faults |

The SKY130 kit is read from $PDK_ROOT (sky130A). make installs numpy, scipy, pytest and matplotlib into build/venv from pyproject.toml.

## 3. Use

On a fresh machine these two commands build everything they need first. The first runs the tests, the second `signoff run` on every configuration in signoff/.

```
make test
make signoff
```

`bash .ci/run` does the same, and first installs any missing tool from Debian's packages. While a block is designed, one bench runs at one corner with `signoff sim signoff/towgain.toml BENCH --corner tt`.

`make records` runs the sweeps that are too long for CI and writes their whole output, failures too, to records/.

| record | run |
|---|---|
| records/openloop_return.txt | openloop at tt with the network returned to its own source, then to inp |
| records/offset_300.txt | the offset row with 300 seeds |
| records/overload_step.txt | a 300 mV input overload step at slow_cold and tt |
| records/headroom.txt | vds less vdsat of every first-stage device at the five corners, on the schematic (`make headroom`) |
| records/crossings.txt | the shortest bench of each block at the five crossings of bench/crossings.toml (`make crossings`) |
| records/pair_dummies.txt | LVS of towgain_fc as drawn and with end dummies that share a drain strip |
| records/aux_ratio.txt | the auxiliary ratios at slow_cold with the three cells extracted |

`make pictures` draws the pictures of the drawn cells in doc/layout/ with KLayout's Python module ($PYTHON_EXE).

## 4. Layout of the project

| folder | contents |
|---|---|
| xschem/ | one hand-drawn schematic and symbol for each block |
| layout/ | one Magic script for each drawn cell, and the picture script |
| bench/ | the ngspice decks, one for each bench of signoff/towgain.toml, and the crossings configuration |
| towgain/ | raw file reader, loop, settling, start-up and supply measurements, and the post scripts of the benches |
| tests/ | pytest tests, with the inputs that they write in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the list of open items |
| doc/ | the design review table, the design notes and the layout pictures |
| records/ | output of the longer sweeps of `make records` |

Nothing that the build makes is committed. make writes the netlists to build/xschem/, the layouts to build/layout/, the probe netlist of the boost benches to build/bench/ and the virtual environment to build/venv/.

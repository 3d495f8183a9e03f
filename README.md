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

The table gives the worst figure of each row over the five corners of the locked limits (tt, slow_cold, slow_hot, fast_cold, fast_hot). Every figure comes from the schematic netlists, simulated by `signoff run signoff/towgain.toml` with the corner named beside it. No block is drawn yet, so no figure comes from an extracted layout.

| row | limit | worst (schematic) | corner of the worst | status |
|---|---|---|---|---|
| open-loop DC gain | at least 95 dB | 143.2 dB | fast_hot | met on the schematic |
| unity-gain bandwidth | at least 10 MHz | 14.73 MHz | slow_hot | met on the schematic |
| phase margin, unity gain | at least 55 deg | 71.1 deg | fast_hot | met on the schematic |
| boost_n loop phase margin | at least 50 deg | 72.4 deg | fast_cold | met on the schematic |
| boost_p loop phase margin | at least 50 deg | 67.2 deg | fast_cold | met on the schematic |
| boost_n unity-gain frequency over GBW | at least 4 | 4.98 | slow_cold | met on the schematic |
| boost_p unity-gain frequency over GBW | at least 4 | 4.87 | slow_cold | met on the schematic |
| PSRR at 100 kHz, gain of 4 | at least 34 dB | 41.5 dB | slow_hot | met on the schematic |
| input offset sigma, 30 seeds | at most 2 mV | 1.36 mV | tt | met on the schematic |
| settling of a 0.5 V step to 0.01% | at most 1000 ns | 459 ns | slow_hot | met on the schematic |
| supply current | at most 400 uA | 344.7 uA | tt | met on the schematic |
| gain error against -4, typical | at most 0.01% | 2.2e-5 % | tt | met on the schematic |
| gain error against -4 | at most 0.01% | 3.5e-5 % | fast_hot | met on the schematic |
| start-up after the supply ramp | at most 10 us | 0.17 us | slow_hot | met on the schematic |
| model GBW error | at most 10% | not measured | | open, no model yet |
| input noise at 100 kHz (stretch) | at most 20 nV/rtHz | 51.9 nV/rtHz | fast_hot | missed on the schematic |
| DC gain at typical (stretch) | at least 110 dB | 147.3 dB | tt | met on the schematic |

The open items, with their reasons, are listed in signoff/pending, which CI prints. The limits are an unchanged copy of the locked file in signoff/towgain.limits.toml.

## 2. Tools

The project needs the following tools on PATH.

| tool | use |
|---|---|
| xschem | netlists the schematics in xschem/ with the kit's xschemrc |
| ngspice | every bench, with the kit's combined models |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| python3 with numpy, scipy, pytest | the measurement package towgain/ and its tests |
| make, patch | the build and the planted fault |

The SKY130 kit is read from $PDK_ROOT (sky130A).

## 3. Use

On a fresh machine, these two commands set up the Python packages and then build the netlists, run the tests and run `signoff run` on every configuration in signoff/.

```
python3 -m pip install "numpy>=2" scipy pytest
make test signoff
```

`bash .ci/run` does the same, and first installs any missing tool from Debian's packages. While a block is designed, one bench runs at one corner with `signoff sim signoff/towgain.toml BENCH --corner tt`.

`make records` runs three sweeps that are too long for CI and writes their whole output, failures too, to records/. They are the openloop bench with the network returned to its own source and to inp (records/openloop_return.txt), the offset row with 300 seeds (records/offset_300.txt) and a 300 mV input overload step at slow_cold and tt (records/overload_step.txt).

## 4. Layout of the project

| folder | contents |
|---|---|
| xschem/ | one schematic and symbol for each block, typed out by xschem/draw.py from its device table |
| bench/ | the ngspice decks, one for each bench of signoff/towgain.toml |
| towgain/ | raw file reader, loop, settling, start-up and supply measurements, and the post scripts of the benches |
| tests/ | pytest tests, with the inputs that they write in tests/cases/ and the planted fault in tests/faults/ |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | the design review table and the design notes |
| records/ | output of the longer sweeps of `make records` |

Nothing that the build makes is committed. `make` writes the netlists to build/xschem/ and the probe netlist of the boost benches to build/bench/.

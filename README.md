# withstanddac

withstanddac is an 8-bit segmented current-steering DAC, hard IP for SKY130, that sets the
modulation current of a VCSEL driver. It sinks up to 2.0 mA full scale (7.8125 uA per LSB) from a
200 ohm load to the supply in parallel with 0.5 pF. Three thermometer-coded MSBs steer seven
250 uA unit cells through saturated nfet_01v8_lvt pairs. An eighth unit feeds an inverted R-2R
ladder of res_high_po whose five arms are steered by nfet_01v8_lvt triode pairs to an out bus or
a dump bus. Every series arm of the ladder carries an always-on dummy switch of half the branch
on-resistance, sized for its own node potential, and the terminating 2R arm carries a full-size
one, so the ladder stays R'-2R' as supply and temperature move the switch resistance. A
folded-cascode boost amplifier with a pmos follower output holds the out bus on the dump bus, and a
slow offset servo with a large input pair trims its fold currents, so the bus offset is set by the
servo's matching. A 750 uA standing sink on each bus keeps both bus cascodes conducting at every
code. The thermometer decoder and the 12-bit retiming register are SystemVerilog, synthesised onto
sky130_fd_sc_hd and simulated as the kit's transistor-level cells, and each register output drives
a buf_8 so that the switch drivers see sharp edges of equal delay in both directions.

```
 D[7:0] --+-----------+ T[6:0] +-----------------+ low swing +------------------+
 CLK -----| dac_logic |------->| thermo_driver x7|---------->| thermo_switch x7 |--> IOUT (load)
 RST_N ---| decoder,  | B[4:0] +-----------------+           +------------------+--> dummy load
          | register  |------->| ladder_driver x5|--+                 ^ 7 x 250 uA
          +-----------+        +-----------------+  |        +------------------+
 IREF --> bias_gen --> unit and cascode gates ------+------->| unit_cell x8     |
                  \--> boost bias, dump gate, vsw   v        +------------------+
                                          +--------------------+   | unit 8
                                          | ladder_switch x5   |<--r2r_ladder (dummy switches)
                                          +--------------------+
                                            | out bus     | dump bus
                    boost_amp --gate--> out cascode    dump cascode (fixed gate)
                                            |                  |
                                          IOUT            dummy load
```

## Results

Every figure below is from the schematics, with estimated wire loads, as printed in spec/table.md
by `signoff run signoff/withstanddac.toml` (signoff 1.6c) on 2026-12-25 at tt, ss_cold, ss_hot and
ff_hot, with ten mismatch samples where a row has them. The drawn core is signed off on its own
(see Drawn core); these rows still simulate its schematic. The
verdict of that run is SIGNOFF OPEN: dnl and glitch are missed and stay in signoff/pending with
their best figures, and the rows of the model, the logic bench and the flow have no bench yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clocked code sequence, settled error from the endpoint line, typical | at most 1 | 0.098916 | LSB | tt | 0.098916 | 0.098916 | met on the schematic |
| Clocked code sequence, settled error from the endpoint line | at most 1 | 0.18132 | LSB | ss_cold | 0.098916 | 0.18132 | met on the schematic |
| Full-scale current, 256 endpoint LSBs | at least 1.9, at most 2.1 | 1.9968 | mA | ff_hot | 1.9968 | 2.0022 | met on the schematic |
| DNL over all 255 code steps, with mismatch | at most 0.5 | 0.63844 | LSB | ss_cold sample 9 | 0.0758 | 0.63844 | missed on the schematic |
| INL against the endpoint line, with mismatch | at most 1 | 0.6872 | LSB | ss_cold sample 9 | 0.1444 | 0.6872 | met on the schematic |
| INL against the endpoint line, with mismatch (stretch) | at most 0.5 | 0.6872 | LSB | ss_cold sample 9 | 0.1444 | 0.6872 | missed on the schematic (stretch) |
| Full-scale current shift over 1.62 to 1.98 V | at most 0.5 | 0.42393 | LSB | ss_cold temp=-40 | 0.15304 | 0.42393 | met on the schematic |
| Full-scale to reference current ratio drift, -40 to 85 C | at most 1 | 0.10379 | % | tt | 0.051634 | 0.10379 | met on the schematic |
| Full-scale step up, settled to 0.5 LSB, from the clock edge | at most 10 | 8.1968 | ns | ss_cold | 5.7574 | 8.1968 | met on the schematic |
| Full-scale step down, settled to 0.5 LSB, from the clock edge | at most 10 | 4.0303 | ns | ss_hot | 3.5987 | 4.0303 | met on the schematic |
| Midscale glitch area at the load, 127 to 128 and back | at most 15 | 18.202 | pV·s | ss_cold | 12.807 | 18.202 | missed on the schematic |
| Power at code 255 with the 50 MHz clock running, output current included | at most 9 | 7.3484 | mW | tt | 7.3484 | 7.3484 | met on the schematic |
| Boost amplifier loop phase margin, worst of codes 0 and 255 | at least 45 | 62.444 | deg | ff_hot | 62.444 | 82.457 | met on the schematic |
| Model worst DNL against the transistors, same mismatch draw | at most 0.15 |  | LSB |  |  |  | not measured |
| SFDR, 1 MHz sine at 50 MS/s, from the model (stretch) | at least 55 |  | dBc |  |  |  | not measured (stretch) |
| Self-checking RTL bench against the reference model | at most 0 |  | count |  |  |  | not measured |
| Outputs unknown after reset, in Icarus | at most 0 |  | count |  |  |  | not measured |
| Routing and DRC violations from the stock OpenROAD flow | at most 0 |  | count |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |

## Drawn core

The core level, dac_core, is drawn by layout/dac_core.py with klayout.db (`make layout`, which
writes build/layout/dac_core.gds). The script reads every device size and the ladder's connections
from the subcircuits in cells/, so a change of size in a schematic moves the drawing with it. From
the bottom, the core holds the ladder's resistors, its always-on dummy switches, the five ladder
pairs, the unit array and the seven thermometer pairs; doc/layout.png shows it.

![dac_core](doc/layout.png)

The unit array has 16 columns. The sources are two-finger elements in four rows and the cascodes
two-finger islands in two rows, with the cascode rows in the middle, a row of dummy fingers at the
top and at the bottom, and a dummy finger or island at both ends of every row. Every row holds
each unit twice, at mirror places, and the rows of one device sit symmetrically about the middle
of the array, so each unit's source and cascode gate area has its centroid on the array centre.
tests/test_layout.py checks that on the GDS to 0.5 um, and that a copy with one unit's fingers
moved fails. The sources return their current through a met3 sheet over the array.

Each R of the ladder is two 2R strings in parallel with their middles joined, so all 28 segments
are alike. The first segment of every string is in the lower two rows and the second at the
point-mirror place in the upper two, which puts the centroid of every R and 2R at the ladder's
centre. Ladder nets run on 1.6 um met3 tracks and met4 spines, because a few ohms of wire in an
arm are a visible error in its weight. Each switch pair is mirrored about its common source.

| Check, `signoff run signoff/core.toml` on 2026-12-25 | Result |
|---|---|
| drc, KLayout deck and Magic full rules | no violation |
| lvs | match |
| pex | extracted, 2503 fF of wiring capacitance |
| core_dnl at tt, ss_cold, ss_hot, ff_hot (at most 0.5 LSB) | 0.054, 0.294, 0.113, 0.108 LSB |
| strapped_cascode fault | caught by lvs |
| Area | 94.3 um x 362.2 um, 34143 um2 |

The extraction that core_dnl simulates holds capacitance only, so the ladder's wire resistance is
kept small by construction (Design notes, Wire resistance in the drawn ladder).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | Analog supply, 1.62 to 1.98 V, and ground |
| vddd, vssd | supply | Logic supply at the same voltage, and ground |
| iref | input | Reference current of 50 uA into the pin |
| clk | input | Update clock, 50 MHz, rising edge |
| rst_n | input | Asynchronous reset, low active, forces code 0 |
| d7 to d0 | input | Straight binary code |
| iout | output | Output current sink into the load |

## Running it

On a fresh machine with ngspice, Yosys with read_slang, Magic, Netgen, KLayout, the SKY130 kit
under PDK_ROOT and the `signoff` command, the whole converter at the typical corner runs with

    make function

and the tests, which are what CI runs, with

    make test

Both install the Python packages of requirements.txt first. `make test` draws the core, runs pytest on the extractors, the logic netlist typer and the
placement of the drawn core, then `signoff run` on each configuration in signoff/. `make sim BENCH=glitch CORNER=ss_cold` runs one bench at one corner.

`signoff` is a tool that the project needs and does not contain. It judges what the project
builds against the locked limits; its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending,
which also names every part that is not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit per block, the core level dac_core, the level dac_analog with every analog block, and the top level withstanddac |
| rtl/ | dac_logic.sv and its Yosys script |
| benches/ | ngspice decks, one per bench |
| withstanddac/ | Extractors run as the decks' post scripts, and the script that types the gate netlist into SPICE |
| tests/ | pytest, with written cases in tests/cases/ and deliberate test bugs in tests/faults/ |
| layout/ | The klayout.db script that draws the core, and the script of its picture (`make layout-png`) |
| signoff/ | The locked limits, the configurations and the pending list |
| doc/ | Design review table, design notes and the picture of the drawn core |

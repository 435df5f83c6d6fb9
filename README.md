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
code. The thermometer decoder and the 12-bit retiming register are SystemVerilog, placed and routed
on sky130_fd_sc_hd by the stock OpenROAD flow and simulated as the kit's transistor-level cells, and each register output drives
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

The figures below are printed in spec/table.md by `signoff run signoff/withstanddac.toml`
(signoff 1.6c), run by .ci/run on a clean clone of commit 66366d5 on 2026-12-26, at tt, ss_cold,
ss_hot and ff_hot with ten mismatch samples where a row has them. The three drawn blocks, the core
(unit cells, ladder and switch pairs), the output stage and the boost amplifier, are simulated as
extracted from their layouts, with capacitance only, and the bias generator, the drivers and the
logic's routed cells as schematics, with the estimated wire loads of the routes between blocks
(Drawn blocks); signoff's status column says "on the schematic" because those blocks are not
drawn. The model rows are the model's figures against the transistors of the same runs. The
verdict of that run is SIGNOFF PASS: every binding row is met and every planted fault is caught.
The two stretch rows are met too, INL at 0.312 LSB and SFDR at 55.35 dBc (ss_cold samples 7 and
2); an exact 8-bit converter sampled 50 times a period gives 55.83 dBc, so the SFDR stretch row
leaves the converter 0.48 dB. doc/datasheet.rst is generated from this run by `make datasheet`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clocked code sequence, settled error from the endpoint line, typical | at most 1 | 0.078614 | LSB | tt | 0.078614 | 0.078614 | met on the schematic |
| Clocked code sequence, settled error from the endpoint line | at most 1 | 0.10379 | LSB | ss_cold | 0.077462 | 0.10379 | met on the schematic |
| Full-scale current, 256 endpoint LSBs | at least 1.9, at most 2.1 | 2.0063 | mA | ff_hot | 1.9986 | 2.0063 | met on the schematic |
| DNL over all 255 code steps, with mismatch | at most 0.5 | 0.27533 | LSB | ss_cold sample 1 | 0.086377 | 0.27533 | met on the schematic |
| INL against the endpoint line, with mismatch | at most 1 | 0.31157 | LSB | ss_cold sample 7 | 0.12556 | 0.31157 | met on the schematic |
| INL against the endpoint line, with mismatch (stretch) | at most 0.5 | 0.31157 | LSB | ss_cold sample 7 | 0.12556 | 0.31157 | met on the schematic (stretch) |
| Full-scale current shift over 1.62 to 1.98 V | at most 0.5 | 0.10548 | LSB | ff_hot temp=85 | 0.038088 | 0.10548 | met on the schematic |
| Full-scale to reference current ratio drift, -40 to 85 C | at most 1 | 0.21078 | % | ff_hot | 0.046114 | 0.21078 | met on the schematic |
| Full-scale step up, settled to 0.5 LSB, from the clock edge | at most 10 | 7.4611 | ns | ss_hot | 6.1323 | 7.4611 | met on the schematic |
| Full-scale step down, settled to 0.5 LSB, from the clock edge | at most 10 | 7.1396 | ns | ss_hot | 5.7661 | 7.1396 | met on the schematic |
| Midscale glitch area at the load, 127 to 128 and back | at most 15 | 13.866 | pV·s | ff_hot | 9.1753 | 13.866 | met on the schematic |
| Power at code 255 with the 50 MHz clock running, output current included | at most 9 | 8.0039 | mW | tt | 8.0039 | 8.0039 | met on the schematic |
| Power-up, from the start of the supply ramp until a code that splits the ladder is within 0.5 LSB | at most 1000 | 619.75 | ns | ss_cold | 490.05 | 619.75 | met on the schematic |
| Boost amplifier loop phase margin, worst of codes 0 and 255 | at least 45 | 65.665 | deg | ff_hot | 65.665 | 76.568 | met on the schematic |
| Model worst DNL against the transistors, same mismatch draw | at most 0.15 | 0.0016041 | LSB | ss_hot sample 10 | 2.0714e-05 | 0.0016041 | met on the schematic |
| SFDR, 1 MHz sine at 50 MS/s, from the model (stretch) | at least 55 | 55.352 | dBc | ss_cold sample 2 | 55.352 | 56.908 | met on the schematic (stretch) |
| Self-checking RTL bench against the reference model | at most 0 | 0 | count | tt | 0 | 0 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| Routing and DRC violations from the stock OpenROAD flow | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 1.93 | ns | tt | 1.93 | 1.93 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1066 | ns | tt | 0.1066 | 0.1066 | met |

The same run prints the figures below, which no row limits. The zero-scale current is the out
bus's 750 uA standing sink, which flows into iout at every code.

| Figure | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| Zero-scale current, zero_scale_ma (mA) | 0.7500 | 0.7476 | 0.7475 | 0.7518 | function |
| Output peak during power-up, code 128, rst_n released at 100 ns, powerup_peak_ma (mA) | 2.554 | 2.522 | 2.516 | 2.474 | function |
| Worst bus offset change across a thermometer carry, carry_offset_mv (mV) | 0.0024 | 0.0022 | 0.0036 | 0.019 | linearity |
| Bus offset at code 128 over ten samples, standard deviation (mV) | 0.38 | 0.36 | 0.37 | 0.37 | linearity |
| Low-frequency loop gain, worse of codes 0 and 255, loop_gain_db (dB) | 75.2 | 73.3 | 72.6 | 74.3 | loop |
| Loop crossover at code 255 and code 0 (MHz) | 124, 143 | 121, 158 | 99, 114 | 114, 134 | loop |
| Error 5 ns after the clock edge, worse step, error_5ns_lsb (LSB) | | 0.255 | 1.55 | | step |
| Skew of the thermometer current after the ladder current, 127 to 128 and back, skew_up_ps and skew_down_ps (ps) | -17, -23 | +1, -9 | -8, -23 | -26, -25 | glitch |
| Output current noise density at 1 MHz, code 128, ten samples, noise_pa_rthz (pA/√Hz, .noise estimate) | 195 to 198 | 190 to 194 | 196 to 199 | 199 to 202 | linearity |

Power-up is now taken at code 128, which splits the ladder, so it includes the start of the boost
loop and the offset servo; the function bench presents that code from the start of the supply ramp
and releases rst_n at 100 ns (Design notes, Power-up at a split code). The core configuration's run
(`signoff run signoff/core.toml`, same CI run) gave SIGNOFF PASS with core_dnl at most 0.026 LSB
(ss_cold) and its three faults caught; the configuration of the converter caught the decoder
fault. The output stage's and the amplifier's own configurations gave SIGNOFF PASS too (Drawn
blocks). With the amplifier drawn the step has a slow tail again (1.55 LSB left 5 ns after the edge
at ss_hot, settled at 7.46 ns against 10) and the loop crosses over at 99 to 124 MHz at code 255,
under the 150 MHz design target; both stand in signoff/pending (Design notes, Glitch with the
output stage and the amplifier drawn).

## Cost of CI

.ci/run on a clean clone of a658c99, with HOME an empty folder and CI=true, took 49 min 4 s of
wall time on 8 cores and 360.1 CPU-minutes (user and system time of the whole run, /usr/bin/time
-v), alone on the machine, against the aim of 30 min and 150 CPU-minutes and the bound of 174,
which it misses by 19.1 min and 210.1 CPU-minutes, 186.1 over the bound (signoff/pending). The
commits since 66366d5 change documents alone, and the circuits, benches and settings are those of
66366d5 (38 min 36 s, 275.6 CPU-minutes) and 5ac076f (29 min 41 s, 209.5). The run made the same
1495 fallbacks to gmin stepping in the linearity sweeps, and the datasheet it generated differs from
doc/datasheet.rst, made from 66366d5's run, only in the line that names the commit, its plots byte
for byte the same; a run on 0edb743 took 51 min 2 s and 369.7 CPU-minutes. The linearity bench's own
count of its ngspice CPU time was 181.2 minutes (180.9 on 0edb743), against 130.7 on 66366d5 and
99.9 on 5ac076f: the machine ran 1.4 to 1.8 times slower for the same simulations (Design notes, CPU
time of CI and the load of the machine), so these figures carry that spread. b78abfe, before the changes below, took 42 min 59 s and 248.8 CPU-minutes; f3c978e, before
the output stage and the amplifier were drawn, 32 min 19 s and 185.5; 3d40c59, before the static
decks continued their sweeps, 58 min 11 s and 342.

Since b78abfe:

- the glitch, function, step and power decks and the linearity bench's step deck factor the matrix
  with KLU, which gave the same figures in 30 to 40 % less CPU (Design notes, Sparse solver of the
  transient benches);
- the glitch bench takes a 20 ps maximum step, whose figures lie within 0.3 % of a 5 ps run at
  ff_hot, as the 10 ps default's do (same section);
- the static linearity deck sweeps from code 255 down, which fell back to gmin stepping at 1495
  codes of CI's forty sweeps against 1789 upward (Design notes, Direction of the static sweep);
- the converter's configuration takes every core, with the block configurations on a quarter of
  the cores more.

The minutes by bench below are the run folders' file times (from the deck written to the log's last
line), summed over the runs of 66366d5; they count the time that a run spent on the machine, which
is its CPU time only where it had a core of its own.

| Bench | Runs | Minutes | Each |
|---|---|---|---|
| linearity (withstanddac), sweep and model | 40 | 158.8 | 4.0 |
| function | 4 | 49.5 | 12.4 |
| glitch | 4 | 35.1 | 8.8 |
| linearity (core), with its two faults | 12 | 30.2 | 2.5 |
| step (withstanddac) | 2 | 17.2 | 8.6 |
| step (out_stage) | 2 | 16.1 | 8.1 |
| power | 1 | 4.3 | 4.3 |
| tempco, supply, flow, loop (both configurations), logic, decoder fault | 27 | 9.4 | |

The linearity bench holds the largest share of the cost, about half of the run folder minutes. One
code in 25 (ss_hot) to one in three (ff_hot) of its downward sweeps still falls back to gmin
stepping, and each fallback solves the whole converter from scratch by gmin stepping (codes 0 to 40
upward at ss_cold, sample 9: 9 fallbacks and 7468 Newton iterations in all). Why a continued code
fails is not shown (Design notes, Direction of the static sweep). The clocked benches follow: the
function, glitch and step benches run the whole converter with the routed logic's transistor-level
cells over 332 ns (step, glitch) and 1692 ns (function).

The crossings of the specification's ranges that the locked corners leave out (slow process with
low passives, fast process hot at low supply, fast process with high passives, and the two skewed
processes at low supply, fast nmos with slow pmos cold and slow nmos with fast pmos hot) were run outside CI by `make
crossings` on 3d40c59; doc/crossings.rst gives their figures. Every binding row holds at every
crossing.

## Drawn blocks

Three blocks are drawn, each by its own short klayout.db script in layout/ over one device module,
layout/devices.py, which holds the kit's primitives (transistor diffusions with their fingers, gate
bars and dummy ends, taps and guard rings, res_high_po bodies, MIM capacitors, contacts, via stacks
and labels). `make layout` draws them into build/layout/. Every script reads its device sizes and
connections from the subcircuits in cells/, so a change of size in a schematic moves the drawing
with it, and no placement or wiring order depends on the order of a set: tests/test_layout_repeat.py
draws each block under two string-hash seeds and compares the merged geometry layer by layer.
Each block's common-centroid groups are checked on the GDS by its own geometry test, which also
fails on a copy with one device's fingers moved by 2 um.

| Block | Script | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|---|
| dac_core | layout/dac_core.py | 94.8 | 396.5 | 37570 |
| out_stage | layout/out_stage.py | 99.4 | 126.6 | 12582 |
| boost_amp | layout/boost_amp.py | 119.4 | 148.4 | 17714 |

### Core

The core level, dac_core, holds from the bottom the ladder's resistors, its always-on dummy
switches, the poly string that sets the dummies' gates with its current sink, the five ladder
pairs, the unit array and the seven thermometer pairs; doc/layout.png shows it.

![dac_core](doc/layout.png)

The unit array has 16 columns. The sources are two-finger elements in four rows and the cascodes
two-finger islands in two rows, with the cascode rows in the middle, a row of dummy fingers at the
top and at the bottom, and a dummy finger or island at both ends of every row. Every row holds
each unit twice, at mirror places, and the rows of one device sit symmetrically about the middle
of the array, so each unit's source and cascode gate area has its centroid on the array centre.
tests/test_layout.py checks that on the GDS to 0.5 um. The sources return their current through a
met3 sheet over the array.

Each R of the ladder is two 2R strings in parallel with their middles joined, so all 28 segments
are alike. The first segment of every string is in the lower two rows and the second at the
point-mirror place in the upper two, which puts the centroid of every R and 2R at the ladder's
centre. Ladder nets run on 1.6 um met3 tracks and met4 spines, because a few ohms of wire in an
arm are a visible error in its weight. Each switch pair is mirrored about its common source. The
extraction holds capacitance only, so the ladder's wire resistance is kept small by construction
(Design notes, Wire resistance in the drawn ladder).

### Output stage

The two 750 uA standing sinks share four rows of 27 fingers on one gate and one source net, their
drains in ABBA order with the second row swapped and the upper two rows the lower two turned half
a turn, so both sinks' gate area has its centroid on one point. Their cascodes sit in one row
above, in three-finger islands in ABBA order mirrored about the middle. A p-tap guard ring on vssa
surrounds the five rows, and every row ends in dummies. Above the ring the two 80 um bus cascodes
are sixteen two-finger islands in ABBA order, each with its bus in the middle strip, so that both
buses see the same drain and source capacitance. The 200 ohm dummy load is one res_high_po body of
the schematic's 10 um by 4.86 um with its current along y. Every port reaches the top edge on a
labelled met3 spine; doc/layout_out_stage.png shows it.

![out_stage](doc/layout_out_stage.png)

### Boost amplifier

The rows are right-aligned, each with its taps and a channel of met2 tracks, and the ports are
labelled met1 spines at the right edge. The servo pair XA1/XA2 fills two rows of ten fingers, the
second with the devices exchanged, in its own nwell on atail; the 1 pF integrator XCT lies over it
with its met3 bottom plate on vssa, which shields the pair, and its top plate on trim. The input
pair XM1/XM2 is ABBA five times in an nwell on tail, and XTL/XTR are mirrored in a well on ttail;
XMF has its own well on out. The load mirror XAL/XAR is ABBA with dummies, and the fold mirror,
the nmos and pmos cascodes and the top sources are mirrored pairs beside each other. The 0.37 pF
compensation capacitor XCC has its bottom plate on inp, the dump bus, which already carries a large
capacitance, rather than on ccz, where it would load the compensation. The start-up devices sit in
a row of their own outside the matched groups. The fast nets (first, dl, the fold nodes, ccz, out
and fsg) keep 0.6 um to their neighbours and the spines nearest the devices;
doc/layout_boost_amp.png shows it.

![boost_amp](doc/layout_boost_amp.png)

### Checks

Each drawn block has its own configuration of kind analog, which simulates that block extracted and
the others as schematics. The run of .ci/run on a clean clone of 66366d5 gave SIGNOFF PASS on all
three:

| Check | dac_core (signoff/core.toml) | out_stage (signoff/out_stage.toml) | boost_amp (signoff/boost_amp.toml) |
|---|---|---|---|
| drc, KLayout deck and Magic full rules | no violation | no violation | no violation |
| lvs | match | match | match |
| pex | extracted, capacitance only | extracted, capacitance only | extracted, capacitance only |
| Locked row | core_dnl 0.0091, 0.0258, 0.0242, 0.0071 LSB at tt, ss_cold, ss_hot, ff_hot (at most 0.5) | out_stage_settling 3.79, 4.37 ns at ss_cold, ss_hot (at most 10) | amp_phase_margin 74.7, 79.6, 76.5, 69.0 deg at tt, ss_cold, ss_hot, ff_hot (at least 45) |
| Faults | strapped_cascode caught by lvs; single_size_dummy and swapped_driver caught by core_dnl | none | none |

The core's faults are one unit's cascode gate drawn on vbn, the series dummy next to the ladder
input at branch size, and the outputs of one thermometer driver swapped.

The estimated wire loads of the connecting level, cells/dac_analog.spice, stand for the routes
between blocks, which no drawn cell holds until the top level is drawn; the drawn cells' own wiring
is extracted and was never part of an estimate, so none is reduced.

| Net | Estimate (fF) | Net | Estimate (fF) |
|---|---|---|---|
| iout, dump | 100 each | iref, vbc, vsw | 50 each |
| obus, dbus | 100 each | vgd | 30 |
| cgate | 20 | ibamp | 20 |
| gp0 to gp6, gn0 to gn6, lp0 to lp4, ln0 to ln4 | 10 each | | |

## Logic place and route

dac_logic is placed and routed by the stock OpenROAD flow (OpenROAD-flow-scripts, platform
sky130hd) with `make flow`, which runs flow/run.sh into an emptied build/flow. flow/config.mk
synthesises rtl/dac_logic.sv with Yosys's read_slang and places it in a 49 um square core on a
60 um square die. The flow times the slow (ss_100C_1v60) and fast (ff_n40C_1v95) hd Liberty in one
session. Timing is repaired once the clock tree is built, after the constraints are read again so
that the port delays count from the clock's mean arrival at the registers, and hold is repaired
with 0.1 ns of margin.

The flow places a buf_8 at every output and keeps it from resizing and removal. The routed
netlist (6_final.v) is what `make logic` types into SPICE for the whole-circuit benches, clock tree
and input buffers included, without wire parasitics. The final stage fails unless each of the
twelve outputs is driven by one buf_8. The tie cell is padded by one site on each side before
every legalisation, because its npc layer breaks npc.2 beside some cells.

| Constraint (flow/dac_logic.sdc) | Value | Reason |
|---|---|---|
| clk | 20 ns | Update clock |
| Derate | 0.95 early, 1.05 late, on cells and nets | On-chip variation |
| d[7:0] input delay | 10 ns max, 0 min | Launched by the chip's own registers on the same edge, counted from the clock's mean arrival at the registers |
| t, b output delay | 17 ns max, 0 min | The outputs reach the switch drivers within 3 ns of the edge |
| t, b load | 10 fF | One switch driver input and its wire |
| Drivers | buf_4 on clk, buf_2 on rst_n and d | As in the converter's benches |
| rst_n | 20 ns max delay, no hold check | Asynchronous, into the synchroniser's own reset pins only |

The release of reset_sync[1] into the twelve output registers is timed as recovery and removal.
The bench `flow` runs the script and prints the detailed router's DRC and antenna violations from
the flow's metrics, and the worst setup and hold slack over both corners from a report that the
final stage writes (build/flow/reports/sky130hd/dac_logic/base/6_corner_slack.rpt).
`signoff sim signoff/withstanddac.toml flow --corner tt` gave the figures below in about one
minute of wall time on two cores.

| Figure | slow | fast | Worst path |
|---|---|---|---|
| Setup slack | 1.93 ns | 2.66 ns | Register to output t[2] |
| Hold slack | 0.170 ns | 0.107 ns | Removal of the reset release at t[3] |
| Routing and DRC violations | 0 | | |

The routed netlist holds 45 cells: 14 dfrtp_1, 12 buf_8 outputs, 9 input buffers
(clkdlybuf4s15_1, the flow's own choice), 3 clkbuf_8 of the clock tree, 6 gates and a conb_1, with
30 tap cells and fill. The flow's GDS has not been through the Magic and KLayout decks of
sign-off, and it has no LVS.

The flow places no decap cells, and its final Verilog (6_final.v) leaves out the tap and fill
cells and the supply pins, so withstanddac/logic_spice.py types it into SPICE unchanged, and the
whole-circuit benches simulate it without wire parasitics. Before the switch, a copy of the project
with the routed netlist gave 9.63 pV·s of glitch at tt (skews -26 and -20 ps) against 9.67 pV·s for
the netlist of the project's own Yosys script, which is no longer used.

## Model

withstanddac/model.py is a behavioural model of the converter whose parameters are measured on
the converter's own transistors, at the corner and with the mismatch draw of the run. The output
current of a code is the out bus's standing sink plus the thermometer units that are on plus the
current that the ladder draws from the out bus, with the load voltage fed back through the output
conductances. The ladder current is solved from the measured arm, series and terminator
resistances and the on-resistances of the switches and dummies, with unit 8 sinking its measured
current and the out bus held at the measured offset above the dump bus. The dump bus moves by about
18 mV over the ladder's codes and 20 mV more as the thermometer units leave the dummy load, so the
on-resistances, the standing sink and unit 8 follow the bus potential. The dynamics are the delay
of each segment in each direction, the loop's settling after a ladder step and the load pole. The
noise is the output current noise density of an ngspice .noise run at code 128 with the driver
inputs static. It is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient. A single res_high_po of the ladder's size, in a .noise deck of its own
outside the project, gave 2.213 nV/√Hz against 2.215 nV/√Hz from 4kTR at 25 C, so the kit's poly
resistors do make their thermal noise in .noise.

The linearity bench is one command, `python3 -m withstanddac.linearity_bench`, which lists the six
leaf blocks and simulates them through signoff's header and netlist with the connecting level of
cells/dac_analog.spice. It sweeps all 256 codes on the transistors once a corner and sample, and
the dnl, inl and model rows all read that one sweep. All its decks instantiate the converter alone,
so ngspice draws the same mismatch in each, and every deck writes the draws of three devices, which
the bench compares.

| Deck | Run | Measures |
|---|---|---|
| blocks | Codes 0, 31, 224 and 255 as operating points, 255 again with the load's top 0.1 V above the supply, then .noise at code 128 from 10 kHz to 100 MHz | Unit currents and output conductances, arm, series and terminator resistances, switch and dummy on-resistances and their change with the bus, unit 8's current, bus potential and offset, amplifier gain, standing sink, noise |
| step | 127 to 128 at 1 ns and back at 8 ns, 100 ps edges through 100 ohm, 15 ns | Mean delay of each segment in each direction, the loop's settling as a time constant and an area, the load pole |
| sweep | benches/linearity.sp, all 256 codes as operating points, the deck that the core configuration runs | The transistors' output current by code, unit 8's headroom and the bus offset |

| Figure | Meaning |
|---|---|
| dnl_lsb, dnl_step | Worst DNL of the transistors over the 255 steps against the endpoint line, and the lower code of that step |
| inl_lsb, inl_code | Worst INL of the transistors against the endpoint line, and its code |
| lsb_ua | The endpoint LSB |
| source_margin_mv_codeN, cascode_margin_mv_codeN | Vds - Vdsat of unit 8's source and cascode at codes 0, 16, 31, 128 and 255 |
| bus_offset_mv, carry_offset_mv, carry_offset_code | Out bus less dump bus at code 128, and its largest change across a thermometer carry |
| model_dnl_lsb, model_inl_lsb | The model's worst DNL and INL against its own endpoint line |
| dnl_agreement_lsb | Difference of the model's and the transistors' worst DNL, the figure of the model_agreement row |
| dnl_step_difference_lsb, dnl_step_difference_code | Largest difference of model and transistor DNL at one step, and the upper code of that step |
| sfdr_dbc | SFDR of the model's load current up to 25 MHz, for a full-scale 1 MHz sine at 50 MS/s |
| noise_pa_rthz | Output current noise density at 1 MHz, code 128, an estimate from .noise |
| model_offset_mv, segment_skew_ps | Out bus less dump bus with the ladder empty, as the model takes it, and the thermometer delay less the ladder's mean delay |

The run folder also holds linearity.txt (the transistors' sweep), model_parameters.json (the
parameter record, which `python3 -m withstanddac.model` reads again), model_currents.txt
(transistor and model current by code), model_spectrum.txt (harmonics 1 to 100 in dBc),
model_waveform.txt (one period of the load current) and model_noise.txt (the noise estimate by
frequency).

The sine takes exactly 50 samples a period, offset half a sample in phase so that no sample falls
on a rounding tie and the codes reach 0 and 255. Its quantisation error is then periodic and falls
on the harmonics: an exact 8-bit converter gives 55.83 dBc through the hold (the 21st harmonic),
which leaves 0.83 dB of the stretch row's 55 dBc to the converter itself.

The CI run of Results gives the model rows at ten samples a corner, from the same sweeps as the dnl
and inl rows: the worst DNLs agree within 0.0027 LSB (ss_cold sample 4), and the model's SFDR is 54.90
to 56.43 dBc.

## Dummy switches

`make dummies` runs codes 0 to 32 and 255 of the converter on nominal devices, with every block as a
schematic, at tt, at ss with high resistors and capacitors and at ff with low ones, each at 1.62,
1.8 and 1.98 V and at -40, 25 and 85 C. It runs once as drawn and once with the ladder's
always-on devices (the series dummies and the terminator) shorted out and its resistors unchanged,
a variant of the core that withstanddac/dummies.py writes into build/dummies/shorted and that is
never a product cell. doc/dummies.csv records the DNL of the 15 to 16 step, the worst of the 31
ladder steps and the 31 to 32 carry against the endpoint line, for each of the 54 runs. The table
is that record as made by `make dummies` on the tree of the ladder's gate taps (schematic).

| Ladder | Process | DNL at 15 to 16, over the nine conditions | Worst ladder step |
|---|---|---|---|
| As drawn, with dummies | tt | -0.011 to +0.007 LSB | 0.011 LSB (1.98 V, 85 C) |
| As drawn, with dummies | ss | -0.024 to +0.001 LSB | 0.024 LSB (1.8 V, -40 C) |
| As drawn, with dummies | ff | -0.004 to +0.012 LSB | 0.012 LSB (1.62 V, -40 C) |
| Dummies shorted | tt | -3.234 to -1.793 LSB | 3.234 LSB (1.62 V, 85 C) |
| Dummies shorted | ss | -3.394 to -1.842 LSB | 3.394 LSB (1.62 V, 85 C) |
| Dummies shorted | ff | -3.116 to -1.797 LSB | 3.116 LSB (1.62 V, 85 C) |

Without the dummies the arms carry a switch that the series resistors lack, so the ladder's MSB
falls short by 1.8 to 3.4 LSB, most at low supply and high temperature, where the switches are
weakest. Each series dummy is two branch-size fingers whose gate sits under vdda by the drop of
the ladder node at its source, taken from a poly string that carries a unit-mirrored 4.7 uA
(cells/r2r_ladder.spice), so it keeps the branch switches' overdrive at every process, supply and
temperature. With gates on vdda, as before, the residual reached 0.113 LSB at tt and 1.62 V,
-40 C, and 0.24 to 0.28 LSB at ss_cold (Design notes, Ladder weights at the slow corner).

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

On a fresh machine with ngspice, Yosys with read_slang, Icarus Verilog, Magic, Netgen, KLayout, the SKY130 kit
under PDK_ROOT and the `signoff` command, the whole converter at the typical corner runs with

    make function

and the tests, which are what CI runs, with

    make test

Both install the Python packages of requirements.txt first. `make logic` places and routes the
logic through the stock OpenROAD flow and types its netlist into SPICE. `make test` draws the
three blocks, runs pytest on the extractors, the model, the logic netlist typer, the logic bench,
the flow reader, the datasheet generator and the placement of the drawn blocks, then `signoff run`
on the converter's configuration, which takes every core, beside the three drawn blocks' own, which
run one after another on a quarter of the cores more (each into its own log in build/,
printed when all have ended), and last builds the datasheet from those runs into build/datasheet.
.ci/run then prints signoff/pending.
`make datasheet` writes doc/datasheet.rst and its plots from the runs in build/signoff (or
RUNS=folder). `make sim BENCH=glitch CORNER=ss_cold` runs one bench at one corner, and `make crossings` runs the
benches at the crossings of doc/crossings.rst, outside CI. `make dummies`, also outside CI, runs
the ladder with and without its dummy switches over process, supply and temperature and writes
doc/dummies.csv. `make seeds`, outside CI, runs the linearity bench with 30 mismatch samples at tt
and ss_cold and writes doc/seeds.csv and doc/seed_steps.csv (Design notes, Thirty seeds at tt and
ss_cold); it took 58 minutes of wall time on 8 cores. `make powerup`, outside CI, runs the function
bench at the four corners with rst_n released at 100 ns and at 700 ns and writes doc/powerup.csv,
which the datasheet reads.

The logic has its own testbenches in tests/logic/, run in Icarus by the logic bench (`make
logic-bench`, or `signoff sim signoff/withstanddac.toml logic` after `make logic`). The
self-checking bench, dac_logic_tb, compares the outputs with a cycle-level reference model of the
decoder, the reset synchroniser and the register after every rising edge and after every
asynchronous reset assertion. It presents every code in order, every code again in a random order
with a fixed seed, and then a random stream with reset asserted and released between edges, and it
fails if any code was never captured in either of the first two passes. The reset test,
dac_logic_reset_tb, starts with every register unknown, asserts reset, releases it with a known
code and counts the output bits that are unknown over eleven samples. Both run on the RTL and on
the netlist from `make logic` with the kit's functional cell models (no timing), and the bench
prints:

| Figure | Meaning |
|---|---|
| failures | Mismatches and uncaptured codes of dac_logic_tb on the RTL |
| unknown_outputs | Unknown or floating output bits of dac_logic_reset_tb on the RTL |
| netlist_failures | The same as failures, on the netlist |
| netlist_unknown_outputs | The same as unknown_outputs, on the netlist |
| checks | Comparisons made by dac_logic_tb |

A missing tool, netlist or kit model, a compile error, a simulation that ends without its last
line, or a line that cannot be read stops the bench with an error and no figures.

`signoff` is a tool that the project needs and does not contain. It judges what the project
builds against the locked limits; its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending,
which also names every part that is not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit per block, the core level dac_core, the level dac_analog with every analog block, and the top level withstanddac |
| rtl/ | dac_logic.sv |
| benches/ | ngspice decks, one per bench, their shared static and clocked fixtures, the linearity bench's transient fixture, and the configurations of `make crossings` and `make dummies` |
| withstanddac/ | Extractors run as the decks' post scripts, the linearity bench and the model, the logic bench, the flow reader, the datasheet generator and its plots, the dummies, seeds and power-up scripts, and the script that types the gate netlist into SPICE |
| tests/ | pytest, with written cases in tests/cases/, deliberate test bugs in tests/faults/ and the logic testbenches in tests/logic/ |
| layout/ | The device module, one klayout.db script for each drawn block, and the script of their pictures (`make layout-png`) |
| flow/ | The logic's OpenROAD flow configuration, constraints, hooks and run script (`make flow`) |
| signoff/ | The locked limits, the configurations and the pending list |
| doc/ | Datasheet and its plots, design review table, design notes, the crossings' figures, the dummies, thirty-seed and power-up records and the pictures of the drawn blocks |

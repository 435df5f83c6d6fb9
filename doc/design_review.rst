Design review
=============

The plan was reviewed before any circuit was designed, by hand arithmetic on the kit's model cards,
a second time later from the plan and the specification alone, and a third time on the converter as
built, run again from a clean clone with its extractors and documents read for figures that could
pass on bad input (R19 to R27), and once more for the cost of CI (R28, R29). Each finding below was worked as
a concrete failing case. The plan was fixed as shown and no limit of the specification was eased.
The last column names the run that covers the finding; where that part is not built yet, the case
stands in the pending list of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - Glitch at 127 to 128 and back with 20 uA bleeds. The ladder moves 242 uA between the buses,
       so each cascode's current swings by more than 10:1 and each bus moves by more than 50 mV, far
       faster than the boost loop. About 1 pF of bus capacitance then puts 26 to 43 pV·s at the load
       against the 15 pV·s limit.
     - A standing sink of at least 200 uA on each bus, cascodes near weak inversion, bus capacitance
       budgeted, and a bus-charge term in the glitch budget. The sinks are now 750 uA (see R11).
     - glitch bench at every corner, both directions, which also prints the peak out-minus-dump bus
       difference (bus_diff_peak_mv)
   * - R2
     - major
     - Phase margin of the boost loop at code 0 with 20 uA bleeds: the out-bus pole sits at 62 to
       95 MHz, so a 100 MHz crossover has 32 to 44 degrees.
     - Follows from R1: with the standing sink the bus pole moves above 1 GHz. Design target of at
       least 150 MHz crossover with 60 degrees.
     - loop bench at codes 0 and 255 at every corner, by double injection at the amplifier output;
       it also prints the unity-gain frequency at both codes
   * - R3
     - blocker
     - Full-scale settling at ss_cold. The cascode hand-over leaves a 117 to 136 uA shortfall that a
       slow loop removes only after about 11 ns, and the step down slews the bus at the bleed current.
     - Standing current from R1, crossover and margin from R2, and the settling budget worked as a
       current-error integral.
     - step bench at ss_cold and ss_hot
   * - R4
     - major
     - The boost amplifier at ss_cold: a pfet_01v8 input pair has about 1.18 V of threshold and cannot
       sit at a 0.55 V bus. A pfet_01v8_lvt pair can, but 0.4 mV of offset sigma would cost
       1480 um2 per device.
     - pfet_01v8_lvt input pair and an offset budget of 0.75 mV sigma. The amplifier built here has
       100 um2 per input device (2.0 mV of bus offset sigma over ten samples at tt, linearity bench
       on the schematic), because 420 um2
       adds about 1.2 pF to each bus and made the loop unstable, and 200 um2 left 34 degrees at
       ff_hot. The ladder resistance was raised instead, so that the offset moves the ladder less.
     - dnl and inl rows with ten mismatch samples at every corner
   * - R5
     - major
     - Unit headroom at 85 C, where Vdsat is about 1.5 times its cold value. The ladder input sits
       below the buses by the drop of the top arm, 0.38 V at slow-hot with resistors high.
     - A fourth corner ss_hot, buses held at 0.55 V or more, and a stack of at most 0.45 V at 85 C.
       The plan's 2R + Ron of at most 0.6 kohm was given up for about 0.8 kohm at tt, which makes the
       ladder less sensitive to the bus offset (R4); the headroom is kept by a bus near 0.6 V and a
       unit source Vds near 0.22 V.
     - linearity bench printing Vds - Vdsat of unit 8's source and cascode at codes 0, 16, 31, 128 and
       255 (source_margin_mv_code*, cascode_margin_mv_code*)
   * - R6
     - major
     - Glitch at 127 to 128 from ladder switch charge: five switches sized for 80 ohm put about 62 fC
       on the out bus, 12 pV·s at the load.
     - Ladder switches sized for about 200 ohm (6 um), with the dummies holding the weights, and
       unit resistors of about 300 ohm.
     - glitch bench
   * - R7
     - minor
     - Ladder carry 15 to 16 at 1.62 V. The series dummies sit 6 to 100 mV below the buses, so with
       equal sizes their resistance is up to 10 % below Ron/2, and the DNL moves with supply.
     - Each series dummy is sized for its own node potential (11.22 to 11.89 um at 1.8 V and a
       0.6 V bus).
     - supply bench, and the linearity bench at every corner
   * - R8
     - major
     - Planted faults: a unit moved off its centroid moves no figure because the kit's mismatch has
       no gradient; a full-size dummy fails dnl only in the arm next to the ladder input.
     - The layout fault is a cascode gate strapped to the source-gate net, caught by lvs; the
       placement itself is held by a geometry test of the drawn core; the dummy fault sits next to the
       ladder input; a swapped thermometer driver and an off-by-one decoder threshold.
     - signoff's faults check: strapped_cascode fails lvs, single_size_dummy and swapped_driver fail
       core_dnl (signoff/core.toml), decoder_off_by_one fails logic_bench (signoff/withstanddac.toml);
       the geometry test of the drawn core (tests/test_layout.py)
   * - R9
     - minor
     - Bench definitions: the linearity bench left out bias_gen and boost_amp, the glitch integral
       counted the intended step during the pipeline delay, and the tempco sweep never reached 25 C.
     - Linearity runs every analog block as transistors with only the driver inputs static; the
       ideal step is placed where the register output of the changing thermometer line crosses half
       supply; the tempco record must hold -40, -20, 0, 25, 45, 65 and 85 C.
     - tests/test_extractors.py: a clean delayed 1 LSB step gives zero glitch; a tempco record
       without 25 C fails
   * - R10
     - minor
     - CI time of four corners, ten samples and four fault re-runs: about 125 CPU minutes.
     - Faults aimed at the static linearity bench and the logic bench, never at function.
     - CI wall time recorded at each landing
   * - R11
     - major
     - Glitch at 128 to 127: the ladder moves 242 uA from the dump bus to the out bus while the
       thermometer unit leaves, so the out bus dips and the ladder delivers about 4 LSB too little
       until the loop recovers. With a 1.06 ns loop time constant that adds 6.6 pV·s, which the
       budget left out, and 13 pV·s becomes 19.6 pV·s.
     - Shown by the glitch bench at tt on the schematic: 20.4 pV·s with 250 uA sinks. The sinks were raised to 750 uA,
       three unit cells' worth each on the unit biases, and the out and dump cascodes widened to
       80 um. The figure fell to 13.2 pV·s at tt and power rose to 7.3 mW. Over the four corners the
       signoff run gives 12.8 to 18.2 pV·s, so the glitch row stays in the pending list.
     - glitch bench at every corner
   * - R12
     - blocker
     - Glitch at ss_cold, 18.2 pV·s (127 to 128) and 16.2 (128 to 127). The register outputs rose in
       about 1 ns and fell in 0.4 ns, so in either direction the segment whose register output rose
       switched 0.25 to 0.3 ns after the other had left, and the load lost about 200 uA for 0.35 ns.
     - Every register output drives a buf_8, placed by the logic's place-and-route flow, so both edges are sharp and
       of equal delay; the ladder driver crosses high so one switch of each pair always conducts, and
       the thermometer driver's turn-off paths were widened. The glitch bench prints the skew between
       the thermometer and ladder currents at the load in each direction (skew_up_ps, skew_down_ps).
     - glitch bench at every corner, on the extracted core
   * - R13
     - blocker
     - DNL at ss_cold, 0.638 LSB. The boost amplifier's output sat 0.11 V under the 1.62 V rail, below
       its load's Vdsat, so its gain collapsed and the bus offset moved by 1.15 mV at every
       thermometer carry.
     - The folded cascode now sits mid-rail and drives the out cascode's gate through a pmos
       follower, so neither the first stage nor the follower's source needs the last 0.1 V of the
       supply at ss_cold. Compensation is returned to the dump bus.
     - linearity bench printing the bus offset change across the worst thermometer carry
       (carry_offset_mv); loop bench printing the low-frequency loop gain at codes 0 and 255
       (loop_gain_db); supply bench at the crossings
   * - R14
     - major
     - DNL from the random bus offset: 1.7 mV sigma over the 40 draws, up to 3.35 mV, about 0.37 LSB
       of the 0.5 LSB limit at 0.11 LSB/mV.
     - A slow offset servo with an 800 um2 pfet_01v8_lvt input pair integrates the bus difference
       on 1 pF and trims the fold currents, so the bus offset is set by the servo's matching and
       not by the fast pair or the fold mirror. A start-up path brings it up balanced within the
       reset period.
     - dnl row, ten samples at four corners, on the extracted core
   * - R15
     - major
     - Step up at ss_cold, 8.2 ns. After 5 ns the output sat 0.55 LSB high and crept back with an 8 ns
       time constant.
     - The slow component was the cascode gate vbc, kicked through the shared pmos mirror gate by the
       switch rail's drop at the step. The vbc replica runs at 300 uA and the rail has a pmos
       reference of its own (Design notes, Settling tail after a full-scale step).
     - step bench at ss_cold and ss_hot, printing the error at 5 ns (error_5ns_lsb)
   * - R16
     - minor
     - The zero-scale output is the out bus's 750 uA standing sink, 37.5 % of full scale, and was
       nowhere stated.
     - The function bench prints zero_scale_ma at every corner, and the README gives it.
     - function bench at every corner
   * - R17
     - minor
     - On a fresh machine `make function` failed before numpy was installed by hand.
     - The make targets install the packages in requirements.txt before they use them.
     - .ci/run with an empty HOME
   * - R18
     - minor
     - Reset release. With rst_n wired straight to the twelve output registers, its release is an
       untimed path. Released near a rising clock edge, some registers leave reset on that edge and
       others one edge later, so the first code after reset can appear for one period with a
       thermometer line on and its ladder bits still at zero.
     - rst_n is asserted asynchronously and released through a two-register synchroniser, whose
       output resets the output registers, so the release is a timed recovery and removal path. The
       outputs leave reset on the second rising edge after rst_n rises.
     - logic bench (reset asserted and released between edges, a pulse shorter than a period),
       logic_reset, and the flow bench, whose setup and hold slack include recovery and removal
   * - R19
     - major
     - CI's cost. `.ci/run` took 67.6 min of wall time on 8 cores and 472 CPU-minutes, about 236 min
       on a 2-core machine. Under ngbehavior=hsa every code of a DC sweep goes through a full gmin
       stepping, the model bench repeated the linearity sweep at all 40 corner-samples, and the
       clocked transients stepped at 10 to 20 ps over their whole records.
     - The linearity bench sweeps every code once a corner and sample and measures the model in the
       same draw, so the dnl, inl and model rows read one sweep. The DC solves skip the plain first
       attempt and take finer gmin steps, which halves their iterations with every current within
       1e-10 A (Design notes, Cost of the static sweep). Every clocked bench carries a maximum step
       that leaves its figures within 1 % (Design notes, Maximum time step of the clocked benches).
       .ci/run on b3a094b then took 43.8 min and 243 CPU-minutes, still over the aim, which stands
       in signoff/pending with the benches that hold it.
     - .ci/run on a clean clone, its wall time and CPU-minutes by bench in the README
   * - R20
     - major
     - function_figures accepted a record that stopped early. The function record cut at 95 ns gave
       an error of 7e-15 LSB from 4 samples, against 0.40 LSB from the whole record.
     - The extractor requires the deck's whole sequence, each code held three periods, and fails
       otherwise.
     - tests/test_extractors.py, on a cut record and on a code held too briefly
   * - R21
     - major
     - step_figures passed a record whose output never moved, giving 0 ns for both settling rows.
     - Each step must move the output by at least 240 LSB before its settling is measured.
     - tests/test_extractors.py, on tests/cases/step_flat.txt
   * - R22
     - minor
     - ratio_drift read only 7 of the tempco sweep's 26 temperatures, so a 1.5 % excursion at 10 C
       read as 0.0 %.
     - The spread is taken over every point from -40 to 85 C, and -40, 25 and 85 C must be present.
     - tests/test_extractors.py, on tests/cases/tempco_excursion_code255.txt (2.007 %)
   * - R23
     - major
     - doc/crossings.rst was run at bdd9850, before the reset synchroniser, the routed logic netlist
       in the benches and the longer servo pair, and its conclusion that every crossing holds
       described a design that no longer existed.
     - `make crossings` run again on the final tree, with the crossing fs_hot_low_vdd added, and the
       table replaced. Every binding row holds at every crossing. The boost loop's gain at sf_cold
       (57.6 dB) and the carry offset at fs_hot_low_vdd with mismatch (0.096 mV) are left open in
       signoff/pending.
     - `make crossings` on 3d40c59 (doc/crossings.rst)
   * - R24
     - minor
     - powerup_ns was taken at code 0, where the out bus carries only its standing sink, so neither
       the boost loop nor the offset servo showed in it. The servo starts from zero correction
       against a fast-path offset of about 4 mV sigma, about 0.44 LSB a sigma at a code that splits
       the ladder.
     - The function bench presents code 128 from the supply ramp on and takes power-up at that code,
       judged by the startup row (at most 1000 ns). The datasheet states the reset hold.
     - startup row at every corner; the function bench at ss_cold with three mismatch samples,
       outside CI (Design notes, Power-up at a split code)
   * - R25
     - minor
     - The glitch extractor was tested only in the order where the up transition is larger,
       read_values skipped a row with an empty value without a word, the README printed its
       repository table twice, and several figures in the design notes named no run.
     - Tests in both orders, a failure in place of the skip, one repository table, and every figure
       in the design notes with its run.
     - tests/test_extractors.py and tests/test_datasheet.py; the README and design notes as they
       stand

   * - R26
     - minor
     - At fs, 1.62 V, 85 C, a crossing that had not been run, the boost loop's low-frequency gain
       fell to 43 dB against 70 dB or more at every corner and other crossing, and the bus offset
       moved by up to 0.10 mV at a thermometer carry. No row failed there, but it was the headroom
       loss of R13 at a skewed process: the output-side pmos fold cascode ran in triode, 0.20 V
       across it against 0.44 V of vdsat.
     - The pmos fold cascodes are wide and near weak inversion, and the top sources long and wide on
       a diode of their own, so both stay saturated under first at 1.62 V. The crossing
       fs_hot_low_vdd stays in benches/crossings.toml (Design notes, Boost amplifier headroom at fs,
       1.62 V, 85 C).
     - loop bench at that crossing (64.2 dB) and at the four corners; linearity there
       (carry_offset_mv 0.0028 mV); `make crossings` (doc/crossings.rst)
   * - R27
     - major
     - DNL yield at ss_cold. Over seeds 1 to 30 of the linearity bench at ss_cold (extracted core) the
       ladder's 15 to 16 step inside every segment carried -0.22 to -0.26 LSB on average with 0.08 to
       0.09 LSB of mismatch sigma, so its mean plus three sigma reached 0.53 LSB; the nominal core
       gave core_dnl 0.263 LSB there. The series dummies, gates on vdda, sat 40 to 60 mV under the
       branch switches' sources, a share of on-resistance that grows as the overdrive shrinks
       (0.20 to 0.24 V at ss_cold).
     - Each series dummy is two branch-size fingers whose gate sits under vdda by its node's drop,
       from a poly string on a unit-mirrored current, so it keeps the branch switches' overdrive at
       every corner. Two attempts by size alone are recorded (Design notes, Ladder weights at the
       slow corner).
     - core_dnl at the four corners (0.0071 to 0.0258 LSB with `signoff sim signoff/core.toml
       linearity`); `make dummies` at tt, ss and ff (doc/dummies.csv); `make seeds`, 30 seeds at tt
       and ss_cold (doc/seeds.csv, doc/seed_steps.csv)
   * - R28
     - minor
     - signoff/pending held the ci-cost line under a key with no colon, which signoff treats as the
       project's own and does not print, so the output of CI said nothing of the one unmet aim.
     - .ci/run prints the whole of signoff/pending when it ends, whether the runs passed or failed.
     - .ci/run's output on a clean clone
   * - R29
     - major
     - The static sweep was the largest cost of CI: under signoff's ngbehavior=hsa, ngspice's .dc
       solved each of the 256 codes from scratch by gmin stepping, and the linearity bench's 40 runs
       took about half of the minutes that the run folders account for.
     - The linearity, supply and tempco decks unset ngbehavior in their .control after the kit is
       read, read a one-line `*ng_script` file, and tighten the tolerances to reltol=1e-6,
       abstol=1e-14, vntol=1e-9, so each .dc continues from the point before (Design notes,
       Continued static sweeps).
     - the comparison in the design notes (every point within 4.5e-10 A at the four corners, sample 9
       for the converter); the CPU-minutes of .ci/run in the README
   * - R30
     - minor
     - At power-up with code 128 presented the output overshoots to about 2.7 mA before the loop
       takes over, against 1.75 mA settled, and a VCSEL driver's integrator needs that excursion and
       its duration.
     - The function bench prints the output's peak during power-up and while rst_n is low, and
       `make powerup` runs it with rst_n released at 100 ns and at 700 ns; the datasheet gives both.
     - `make powerup` (doc/powerup.csv), at the four corners
   * - R31
     - blocker
     - The standing-current trade was to be measured at tt and ss_hot only, where the glitch, the
       phase margin and DNL are not at their worst, and 250 uA, the only candidate that met the
       power target, had already given 20.4 pV·s at tt.
     - Dropped: the sinks stay at 750 uA (Design notes, Midscale glitch with 250 uA sinks).
     - no change to the circuit; the glitch bench at the four corners as before
   * - R32
     - major
     - Lower standing sinks would lift both buses by 10 to 36 mV at ss_cold through the dump
       cascode's fixed gate, toward the input pair's ceiling (R13) and into the ladder's MSB error
       (R27).
     - Dropped with R31; any later change of the sinks rescales the gate replica and prints both bus
       potentials and the tail's saturation margin at ss_cold.
     - no change to the circuit
   * - R33
     - major
     - Removing the wire-load estimates of a drawn block's nets would leave the routing between
       blocks (iout, dump, obus, dbus, cgate, vgd, vbc, iref, ibamp) with no capacitance at all,
       since nothing extracted holds it, so bus capacitance, the glitch and the phase margin would
       read optimistic.
     - Every estimate in cells/dac_analog.spice stands for the route between blocks and is kept
       until the top level is drawn; the drawn cells' own wiring, now extracted, was never part of
       one, so none is reduced. The README lists each value.
     - the README's table of wire estimates; every whole-circuit row with the blocks extracted
   * - R34
     - blocker
     - glitch.sp and benches/model_step.spice read the out cascode as `xout.xmocas`, and the
       linearity bench read it and named `xamp.xks` as a mismatch witness. An extracted block
       renumbers its devices, so those runs would stop, or read one finger of sixteen.
     - A zero-volt source, vocas, in the connecting level carries the out cascode's current, and every
       bench reads it there; the linearity bench also finds the cascode's fingers by gate, drain and
       source, sums them and stops if they differ from vocas by more than 1 nA. The witness is now a
       device of the last ladder driver, which stays a schematic.
     - tests/test_model.py (the fingers of the schematic and of a drawn-style netlist); the
       linearity bench's check in every run, on the schematic and on the extracted blocks
   * - R35
     - major
     - The drawn blocks add step runs, two more extractions and larger netlists, with no CPU bound.
     - The aim stays 30 min and 150 CPU-minutes, never above 174, with the continued static sweeps
       (R29) as the saving.
     - the README's Cost of CI; signoff/pending's ci-cost line while the aim is missed
   * - R36
     - minor
     - The servo's load mirror XAL/XAR, which with the servo pair sets the remaining bus offset, was
       left out of the matched groups.
     - XAL/XAR in common centroid with dummies, in the amplifier's geometry test.
     - tests/test_boost_amp_layout.py
   * - R37
     - major
     - The drawn core was not reproducible: layout/dac_core.py ordered the met3 spines by iterating a
       set of net names, so the geometry followed Python's string-hash seed (three seeds gave three
       met4 and via3 layouts here), and the extracted figures moved between runs of the same sources.
     - Every placement and wiring order is fixed (the heavy spines by their first channel and then by
       name) in the device module and in every block script.
     - tests/test_layout_repeat.py draws each block under two hash seeds and compares the merged
       geometry layer by layer; it fails on the set order restored
   * - R38
     - major
     - The datasheet let d[7:0] change at clk's pin edge; 127 to 128 can then convert as 96.
     - Counted from the clock's mean arrival at the registers, 0.16 to 0.42 ns later.
     - the flow's hold paths from d[7:0]

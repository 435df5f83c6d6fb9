Design notes
============

Each entry is a failure met while the converter was brought up, with its cause and the fix that
is in the netlists now. Every figure here comes from `signoff sim` or `signoff run` of the named
bench on the schematic, with estimated wire loads, unless the entry names another deck or the drawn
core.

Reference pin left open at power-up
-----------------------------------

The reference diode was first a cascoded diode, with the cascode gate on vbc. At power-up vbc is
built from the same reference current, so the cascode is off and the pin has no path: the bench
source (50 uA with 10 Mohm) drove the pin to 170 V and the function run stopped with "timestep too
small". A plain diode fixed the start-up but ran at 0.7 V of Vds against the units' 0.3 V, which
made full scale 3.5 % low (function bench) and the full-scale to reference ratio drift by 2.2 %
over temperature (tempco bench). Two stacked diodes as a clamp then held the pin near 1.2 V, which
put every unit gate at 1.2 V and sent 7.6 mA into the load during power-up, with code 0 held
(function bench).

The cascoded diode is kept, and a start-up diode of unit size with a 300 uA pmos boost holds the
pin at one unit Vgs until vbc passes about 0.5 V; a weak inverter on vbc then turns both off. The
unit gates hang on the pin directly. With the reference coming up with its supply, the output
stays at the zero-scale current during power-up at tt, ss_cold and ff_hot, and the ratio drift is
0.08 % (tempco bench, tt).

Boost amplifier slow to start
-----------------------------

The amplifier's nmos reference and load reference were 5 uA branches driving about 3 pF of fold
sink gates and 3.5 pF of load gates. For 500 ns after power-up the out bus sat near 0.2 V with
the amplifier output at 0.8 V, and the code-0 samples of the function bench wandered by 20 uA.
The two references now run at 20 uA and 40 uA, and in the function bench the loop regulates about
150 ns after the bias is up. The function bench held reset until 785 ns, because at ss_cold the bias
and the loop together needed about 550 ns from the start of the supply ramp in that bench.

Switch rail sag on full-scale steps
-----------------------------------

The low-swing rail vsw had 1.8 pF of MIM decoupling and a 50 uA shunt reference. A 0 to 255 step
switches all seven thermometer drivers, which draw about 0.3 pC, so vsw fell by 140 mV and took
about 20 ns to recover (step bench at tt). The pair common sources followed it down, the unit
cascodes lost their margin, and the step up settled in 24.5 ns at tt. The rail now has 10 pF of
nfet gate and a 100 uA shunt reference, vbc has 3 pF of its own, and the step settles in 3.2 ns at
tt in the same bench.

Thermometer pair headroom
-------------------------

With nfet_01v8 switches the body effect at a 0.6 V common source put the switch Vgs near 0.9 V,
so the rail had to sit at 1.5 to 1.65 V, above the 1.62 V supply at ss_cold. The pairs are
nfet_01v8_lvt of 12 um in 3 um fingers, and the rail replica is the same device, so the rail
follows the switches' threshold.

Standing sinks moved with the supply
------------------------------------

The first standing sinks were single nfets on a gate made from a pmos mirror copy. Their current
followed the pmos channel-length modulation, and full scale moved by 1.8 to 2.1 LSB over the
supply range against the 0.5 LSB limit (supply bench). The sinks are now cascoded like the unit
cells and sit on the unit biases, and the same bench gives a spread of 0.15 to 0.24 LSB.

Midscale glitch with 250 uA sinks
---------------------------------

With 250 uA standing sinks the glitch at 128 to 127 was 20.4 pV·s at tt (glitch bench). The ladder's 242 uA
doubled the out cascode's current at each carry, so the out bus dipped and the ladder delivered
too little until the loop recovered (finding R11 of the design review). The sinks are
now 750 uA, three unit cells' worth each, and the cascodes are 80 um wide. The glitch bench then
gave 13.2 pV·s at tt, and the power bench 7.3 mW.

Midscale glitch at the corners
------------------------------

With the 750 uA sinks the glitch bench met its limit at tt (13.2 pV·s) but reached 17.7 pV·s at
ss_cold (127 to 128) and 19.2 pV·s at ff_hot (128 to 127). The first ladder driver led the
thermometer driver by 110 to 190 ps. Matched to it within 35 ps by two more inverters in each
phase, the 128 to 127 glitch grew to 15.2 to 20.7 pV·s over the corners, and with the leading
driver restored the corners gave 12.8 to 18.2 pV·s.

The cause was in the register outputs (finding R12 of the design review). Each dfrtp_1 drove a
driver input and its 20 fF wire through one 1 um hvt pfet, so its output rose in about 1 ns from 10
to 90 % at ss_cold and fell in 0.4 ns. Whichever segment's register output rose switched 0.25 to
0.3 ns late, in both directions, and a fixed lead of either driver could only help one of them. A
dfrtp_4 in its place gave sharp edges but reversed the fault, because its internal node rises
through a 0.42 um hvt pfet into three output stages: its falling delay was 25 to 160 ps longer than
its rising one over the corners, and the 128 to 127 glitch at ss_cold was 10.8 pV·s with the
thermometer current 200 ps late. Every register output now drives a buf_8, which the place-and-route
flow puts at each output and keeps from resizing (flow/output_buffers.tcl). In a deck of the kit cells alone (a dfrtp_1 and buf_8 into one driver input
and 20 fF), the rising delay was 1 to 28 ps shorter than the falling one at the four corners and at
sf and fs at both temperature ends, with edges of 40 to 113 ps. A dfrtp_2 alone was as well matched
but rose in 376 ps at ss_cold, which leaves the timing to the wire load.

Ladder switch crossing
----------------------

The ladder driver's output inverters crossed near mid-supply, where both triode switches of a
pair are off at ss_cold. The out-switch current then left 95 ps after the register output fell
but arrived 172 ps after it rose (the glitch deck at ss_cold with the switch currents saved). The
output inverters now have 4 um pull-ups and 0.5 um pull-downs, so the gates cross at 0.78 to 0.84
of vdda over the corners in the same deck and one switch of each pair always conducts. The
difference fell to 47 ps, and the 128 to 127 glitch at ff_hot from 11.0 to 8.7 pV·s (glitch
bench).

Segment skew over the corners
-----------------------------

In the glitch bench the ladder current reaches the load through the out bus and its cascode,
which adds 60 to 90 ps at ss_cold and 100 to 140 ps at ff_hot, while the gate delays at ss_cold are
about twice those at ff_hot. No fixed delay in the ladder path suits both corners. Two more inverters in each ladder
phase put the skew at ss_cold near zero (-57 and +1 ps) but at ff_hot to -70 and -73 ps, and the
128 to 127 glitch there to 12.8 pV·s. The thermometer driver's turn-off paths (xm2, and xm3 with
xm8) had been starved beyond what its crossing needs, which cost 70 ps at ss_cold and 4 ps at
ff_hot. They were doubled in width, so the driver is faster at the slow corners only and its gates
still cross above 0.87 of vsw.

The glitch bench prints the skew in each direction as the time at which the thermometer share of
the current crosses half its swing, less the time at which the out cascode's current does. It is
positive when the thermometer current switches later. The figures below are from
`signoff sim signoff/withstanddac.toml glitch --corner CORNER` on the schematic, when the
thermometer share was still read from the changing pair's out device. With the core extracted its
devices have no schematic names, so the bench now takes the thermometer share as the pin current
(a sense source in the bench) less the out cascode's current.

======= ============== ============== =========== ============= ================
Corner  127 to 128     128 to 127     skew up     skew down     bus difference
======= ============== ============== =========== ============= ================
tt      7.13 pV·s      5.86 pV·s      -28 ps      +7 ps         35.1 mV
ss_cold 6.19 pV·s      3.99 pV·s      +3 ps       +38 ps        29.5 mV
ss_hot  8.08 pV·s      5.66 pV·s      -17 ps      +10 ps        37.6 mV
ff_hot  8.13 pV·s      8.83 pV·s      -32 ps      +3 ps         40.0 mV
======= ============== ============== =========== ============= ================

The same bench in a scratch configuration of three crossings, outside the project, gave 5.94 and
5.77 pV·s with skews of +31 and +86 ps at sf, 1.62 V, -40 C with high resistors, 7.82 and
8.05 pV·s (-20 and +2 ps) at ff, 1.62 V, 85 C with low resistors, and 7.96 and 7.89 pV·s
(-33 and +4 ps) at ff, 1.98 V, 85 C with high resistors. The step bench of the same tree gave
7.99 ns up and 3.53 ns down at ss_cold and 5.55 and 3.94 ns at ss_hot, and the power bench 7.35 mW
at tt.

Midscale glitch with the drawn core
-----------------------------------

With dac_core extracted from build/layout/dac_core.gds and the register outputs buffered by
buf_8, the glitch meets its limit at the four corners. The figures below are from
`signoff sim signoff/withstanddac.toml glitch --corner tt,ss_cold,ss_hot,ff_hot` on the extracted
core. An earlier run that gave 17.0 pV·s from 128 to 127 at tt, with skews of +42 and -106 ps,
took its logic netlist from before the buf_8 outputs were added, so its register outputs were the
slow dfrtp_1 edges described above.

======= ============== ============== =========== ============= ================
Corner  127 to 128     128 to 127     skew up     skew down     bus difference
======= ============== ============== =========== ============= ================
tt      8.09 pV·s      9.68 pV·s      -36 ps      -26 ps        33.4 mV
ss_cold 7.35 pV·s      6.33 pV·s      -2 ps       -4 ps         27.5 mV
ss_hot  9.21 pV·s      10.22 pV·s     -19 ps      -26 ps        35.8 mV
ff_hot  9.13 pV·s      12.67 pV·s     -37 ps      -27 ps        38.7 mV
======= ============== ============== =========== ============= ================

At ff_hot from 128 to 127 the thermometer current has left 0.45 ns after the clock edge and the
out cascode's current has reached 930 uA by 0.6 ns, but it reaches 1000 uA only at 1.4 ns and
then overshoots to 1013 uA while the buses come back together. About 8 pV·s of the 12.7 pV·s lie
in that tail, which the boost loop sets and the drivers cannot reach. Two wider ladder drivers
were simulated at tt and ff_hot on the extracted core. A phase split of twice the width moved the
ladder 2 to 3 ps earlier and changed the glitch by less than 0.2 pV·s. With the output inverters
also 1.5 times wider (6 um pull-ups, 0.75 um pull-downs, the same crossing ratio) the ladder moved
10 to 20 ps earlier, and the glitch became 7.12 and 9.18 pV·s at tt and 7.95 and 12.35 pV·s at
ff_hot. Neither change is kept, because a ladder lead bought with gate delay grows at the slow
corners while the tail it must cover is longest at ff_hot.

Bus offset in the ladder
------------------------

A bus offset drives current through about three ladder arms' resistance whenever the arms are
split between the buses, which includes every code from 1 to 31 in each segment, so the offset
appears at the 0 to 1 step and at every carry, not only through the terminator's share. With
140 ohm unit resistors the sensitivity was about 0.18 LSB/mV, and the 2.3 mV offset sigma of
the boost amplifier put DNL at 0.12 to 0.82 LSB over the ten samples at the four corners
(linearity bench). The
unit resistor was raised to 210 ohm and the bus level by 40 mV (DNL at tt 0.13 to 0.51), then
to 300 ohm with vbc lowered so that unit 8's cascode keeps its margin (0.11 LSB/mV, but DNL at tt
0.09 to 0.62 because the ten samples drew offsets of up to 4.8 mV), and the boost amplifier's input
pair was lengthened from 0.5 to 1 um (100 um2 each), which brought the offset sigma to 2.0 mV and
DNL at tt to 0.10 to 0.48 LSB. A 2 um channel gave more but left 34 degrees of phase margin at
ff_hot. The dummies were sized again for their node potentials at each step.

Boost amplifier headroom at ss_cold
-----------------------------------

The first boost amplifier drove the out cascode gate from its folded-cascode output, whose pmos
load had no cascode. At ss_cold and code 255 that gate sat at 1.51 V, 0.11 V under the supply, so
the load ran in triode: in the linearity bench the bus offset moved by 1.15 mV at every thermometer
carry and every carry gained 0.24 LSB of DNL (finding R13 of the design review). A wider load does not help, because a
pmos 0.1 V under the supply at -40 C keeps about 20 uS of output conductance at 30 uA even deep in
weak inversion (a DC sweep of one device), which holds the stage gain near 40. A native out cascode
(nfet_03v3_nvt) needs only 0.2 to 0.33 V of gate drive, but in a scratch copy its gate fell to
0.63 V at ff_hot, under the output range of the folded cascode, so it was not taken.

The folded cascode now runs mid-rail, between 0.83 and 1.05 V over the corners, with cascoded top
sources, and a pmos follower lifts its output to the gate. The follower's current source must stay
saturated 0.1 V under the supply. At the density of the bias mirror (L = 2 um) it fell into triode
at ss_cold and code 255, where its channel capacitance loaded the gate and the crossover fell to
96 MHz. It is now a wide L = 0.5 um device biased near weak inversion from its own diode. The
compensation capacitor returns to the dump bus, so the gate follows a step of the dump bus at once
and the loop corrects only the rest. The loop bench gives 61.5 to 78 degrees of phase margin, 144
to 243 MHz of crossover and 71.5 to 83 dB of low-frequency loop gain over the four corners, and
carry_offset_mv stays under 0.002 mV at ss_cold in the linearity bench.

Offset servo of the boost amplifier
-----------------------------------

The offset budget of 0.75 mV sigma needs about 400 um2 per input device, and such a pair cannot sit
in a loop that crosses over near 150 MHz at 40 uA. Its gate capacitance, including the channel
charge that it feeds forward to the drain, left 27 to 36 degrees of phase margin at ff_hot in the
loop bench. In a scratch copy with an ideal follower and no junctions, 400 um2 per device still
left 42 to 57 degrees at ff_hot, against 80 degrees for 100 um2. The fast path therefore keeps the
100 um2 pair and a small fold mirror, whose offset is several millivolts, and a slow servo sets the
offset. An 800 um2 pair at 4 uA a side, behind 5 kohm from each bus, integrates the bus difference
on 1 pF and steers a 16 uA pmos pair into the fold nodes.

Three servo arrangements failed first. With the servo pair's body on its tail and a narrow nmos
load, the pair ran 13 mV from triode at ff_hot and cancelled nothing. With the body on vdda the
gates carry the bus common mode against the well, so after a full-scale step the out bus charged
them through 20 kohm and the out cascode for tens of nanoseconds, and settling_up at ss_cold grew
from 8.2 to 10.5 ns. A pfet_01v8 pair, which matches twice as well, has no headroom at ss_cold,
where its tail reached 1.61 V in the linearity bench. The pair now has its body on its tail, so the bus common mode moves
no charge, and an 8 um channel that holds its tail 0.3 V above its drains at ff_hot. A wide nmos
load keeps those drains low, and the trim pair is pmos so that it works with its gates anywhere
from 0.3 to 0.7 V.

At 2 uA the servo took about 1.2 us after power-up to charge its wells and gates, and the bus
offset reached 12 mV during the code sequence (function bench at tt, 1.74 LSB). It now runs at
8 uA, and until its load diode comes up a kick node pulls the pair wells, the load gates and the
integrating capacitor up together and ties the two trim gates, so the servo starts balanced. The
function bench gives 0.080 LSB at tt and 0.143 LSB at ss_cold on the schematic.

With ten samples at each corner the linearity bench gives a bus offset at code 128 between -0.92
and 1.27 mV, 0.56 mV of standard deviation at every corner, and at most 0.052 mV of carry_offset_mv
(ff_hot). DNL is 0.13 to 0.49 LSB. The worst step, 239 to 240 at ss_cold, is the ladder's own 15 to
16 step, -0.24 to -0.28 LSB on nominal devices, which the drift of the old bus offset within each
segment had partly hidden.

Settling tail after a full-scale step
-------------------------------------

The step up settled in 8.2 ns at ss_cold, because after the first 5 ns the output sat 0.6 LSB
high and crept back with a time constant of about 8 ns. Bench copies of the step deck with a
1 nF capacitor on one bias node at a time, run at ss_cold on the schematic, found the node. A
stiff vsw gave 6.0 ns, a stiff unit gate (the iref pin) 4.5 ns, and a stiff cascode gate vbc
3.9 ns. The unit gate only followed vbc, whose 100 uA replica left it near 1 kohm with about
6 pF of cascode gates on it.

Raising the vbc branch to 300 uA at the same current density gave 6.3 ns, with a shorter tail.
The step deck with the bias nodes saved then showed the kick itself. The drivers pull the switch
rail vsw down by 33 mV at the step, the drain of the rail's pmos source couples that into the
pmos mirror gate pref, which dipped by 1 mV, and the vbc source on the same gate raised vbc by
1 mV. The rail now has a pmos reference of its own. The step up settles in 4.5 ns at ss_cold,
with 0.20 LSB of error left at 5 ns (error_5ns_lsb), and the extra 250 uA of bias current costs
about 0.45 mW. With the follower in the boost amplifier and the core extracted, the signoff run of
signoff/withstanddac.toml gives 2.5 ns up and 2.6 ns down at ss_cold and 2.9 and 3.2 ns at ss_hot.

Transient convergence
---------------------

The clocked benches stopped with "timestep too small" in the boost amplifier's fold sinks, at tt
with the default tolerances and at ss_hot with reltol=1e-4 alone. The configuration sets
reltol=1e-4 and gear integration for every simulation.

Wire resistance in the drawn ladder
-----------------------------------

The first drawing of the core carried every net on 0.3 um met2 tracks joined by met1 spines at
the right of the core, with single vias. The interleaved ladder puts the two segments of each
string far apart, and `signoff extract` with parasitics = "rc" on a copy of signoff/core.toml
found 85 to 100 ohm between the terminals of each arm net and up to 190 ohm on the nodes between
the arms, against about 800 ohm for 2R and a switch. The extraction with capacitance only, which
core_dnl simulates, does not show this. The ladder is now two rows of first segments and two of
second segments with each low node's segments side by side, and its nets run on 1.6 um met3
tracks and met4 spines placed over their own terminals, with arrays of vias, 2 um straps from the
resistor heads and 0.9 um source and drain strips on the ladder switches. The same extraction
then gives 20 to 24 ohm on each arm net, most of it in the contacts of the resistor heads and the
switch strips, which every arm has alike; the arms differ by about 3 ohm. The unit sources return
their current through a met3 sheet over the array for the same reason.


On-resistances of the model at one bus potential
-------------------------------------------------

The first model took each switch's on-resistance from the operating point where that switch
conducts (the dump switches at code 0, the out switches at code 31) and every other parameter at
code 0. The dump bus is not still across those points. It rises by 18 mV from code 0 to code 31,
because the dump cascode's current falls by 242 uA under its fixed gate, and by 20 mV more from
code 31 to code 255, because the thermometer units leave the dummy load and the cascode's drain
rises. The out switches were therefore read about 3 % higher than the dummies beside them, and
at code 31 the model split the ladder as no operating point does. The out bus's standing sink also
follows its bus, by about 3.1 uS. Run directly with seed 3 at tt, the bench's decks gave a model
0.52 uA low at code 16 and 0.028 LSB apart from the transistors at the 15 to 16 step.

Every on-resistance now follows the dump bus potential, fitted over the operating points where its
device conducts (codes 0, 31, 224 and 255), and the bus potential itself is a line in the ladder's
and the thermometer's current. The standing sink and unit 8 follow the bus in the same way. The
same decks then gave 0.001 LSB at that step. At ss_cold, where the switches have about 0.4 V of
gate overdrive and 360 ohm, a resistance taken as linear in the bus was still 1 to 3 ohm off at
codes 16 and 240 (operating points added to the blocks deck for the purpose, sample 2), and the
model bench's largest step difference was 0.0082 LSB. The fit is now of the conductance, which a
triode channel has linear in its gate drive. The model bench of that time then gave at most 0.0024 LSB at any
step at ss_cold (two samples) and 0.0012 LSB at tt (ten samples).

Single-size dummy in the model
------------------------------

The planted fault tests/faults/single_size_dummy.patch draws the series dummy next to the ladder
input at branch size. It was applied with `git apply` to a copy of this tree, the core was drawn
again there with `make layout`, and `signoff sim signoff/withstanddac.toml model --corner tt
--samples 0` was run on it (nominal devices, core extracted, the other blocks as schematics). That
bench is now part of the linearity bench. The
model read that dummy as 193.0 ohm against 104 to 105 ohm for the other three (103.0 ohm without
the fault), and gave a worst DNL of 1.680 LSB against 1.679 LSB from the transistors. The same
command on the tree without the fault gives 0.0122 LSB from the model and 0.0124 LSB from the
transistors, so the fault moves the model's DNL by 1.67 LSB and the model follows the transistors
within 0.001 LSB either way.

Clock tree load in the routed netlist
-------------------------------------

The first whole run with the decoder fault applied stopped in the fault's build: the clock tree of
the faulted logic carried a dummy load, an inverter (clkload0) whose output is left unconnected,
and the script that types the netlist into SPICE refused any cell with a missing pin. The script
now reads each cell's output pins from the kit's blackbox Verilog, gives an unconnected output a
node of its own and still refuses a missing input. The faulted copy then built and its logic bench
gave 492 failures.

Cost of the static sweep
------------------------

Under signoff's ngbehavior=hsa every operating point of a DC sweep is solved from scratch, so each
of the 256 codes of the linearity deck went through a full gmin stepping. With the deck's earlier
`.option itl2=15` a sweep of the whole converter at tt took 145,055 Newton iterations and 175 s
of CPU. Copies of the deck that signoff wrote for `signoff sim signoff/withstanddac.toml linearity`
(commit 8dd1de7, drawn core extracted, other blocks as schematics) were run directly with other
settings, with two or more runs beside them on the machine, so the CPU times are only comparable
within a pair.

.. list-table::
   :header-rows: 1

   * - Setting added to itl2=15
     - Iterations a code
     - Largest change of any code's current
   * - none (the deck before)
     - 567 (codes 0 to 255, tt)
     - 0
   * - noopiter
     - 507 (codes 0 to 7)
     - 1.7e-11 A
   * - noopiter gminfactor=2
     - 414 (codes 0 to 7)
     - 2.3e-11 A
   * - noopiter gminfactor=1.5
     - 320 (codes 120 to 135), 315 (codes 0 to 255)
     - 7.6e-11 A
   * - noopiter gminfactor=1.5 reltol=1e-3
     - 288 (codes 120 to 135), 285 (codes 0 to 255, 84 s of CPU)
     - 6.6e-11 A
   * - as above, with bypass=1
     - 289 (codes 120 to 135)
     - 6.4 mA at ss_cold: a false operating point

The plain first attempt failed at every code before the gmin stepping began, and finer gmin steps
each converge in a few iterations where a factor of 10 made many fail and be retried. Device bypass
halved the load time at tt but settled on a false operating point at ss_cold, nominal and with a
mismatch sample, so it is not used. Nodesets for every node from the solution at code 0 let 32 of
the 256 codes converge without gmin stepping, and those codes were up to 2.6e-8 A off. Nodesets on
the 35 bias and amplifier nodes alone let 75 codes converge directly, but the failed plain attempts
at the others left the sweep at 105,315 iterations. The settings of the last used row
are in benches/static.spice, which the linearity, supply and tempco decks and the blocks deck of
the linearity bench share. Against the deck before, every code's current moved by at most
6.6e-11 A at tt, 2.0e-11 A at ss_cold, 1.2e-11 A at ss_hot, 3.2e-11 A at ff_hot and 1.5e-11 A at
ss_cold with mismatch seed 3, and the supply and tempco records at tt and ss_cold by at most
2e-13 A.


Maximum time step of the clocked benches
----------------------------------------

A tran line without a maximum step steps at the smaller of its print step and a fiftieth of the run,
so `tran 10p 332n` took 10 ps steps or less over the whole record although most of it is quiet. The
step bench now takes a maximum step of 20 ps and the power bench 1 ns with `.option trtol=0.3`, and
the glitch bench keeps the default. Each setting was held against the default step at tt and
ss_cold, with settling times within 0.05 ns, errors at 5 ns within 0.01 LSB and every other figure
within 1 %.

The rows marked default and chosen come from
`signoff sim signoff/withstanddac.toml BENCH --corner C` (schematic blocks, drawn core extracted),
the default rows on the decks before this change (commit 8dd1de7, and e73c925 at ss_hot, with the
same cells and clocked decks), and the chosen rows on the decks of this change. The other rows are
copies of the deck that signoff wrote for the default run, with only the tran line and the trtol
option changed, run directly with ngspice. CPU is the user and system time of the whole command.
Other simulations shared the machine, and two runs of the same power deck, one of them also writing
its record, took 79 s and 39 s, so CPU times are good to a factor of about two.

The step down at tt undershoots to -0.44 LSB 2.55 ns after the edge, 0.06 LSB inside the 0.5 LSB
band, and the undershoot deepens as the step grows. It reaches -0.46 LSB at 20 ps, -0.47 LSB at 25
ps, -0.49 LSB at 30 ps and -0.51 LSB at 35 ps, where it leaves the band and the settling time jumps
by 0.3 ns. A 5 ps step gives -0.43 LSB, so the default record is close to converged. With the edges
aligned and the output within 2 LSB of its final value, the ringing at 20 ps stays within 0.10 LSB
of the default record at tt and 0.12 LSB at ss_cold, and the edges move by at most 1 ps and 5 ps. At
30 ps the figures still pass, but the ringing is 0.26 and 0.31 LSB off and the undershoot at tt is
0.01 LSB from the band, so 20 ps is kept. At ss_hot, which the settling rows also judge, 20 ps gives
3.112 ns up and 3.419 ns down against 3.108 and 3.398 ns. Almost everywhere in the record the
maximum step, not the truncation error, sets the step. With a 100 ps maximum step a tighter
truncation control met the figures only at trtol=0.1, which took longer than the 20 ps step and
moved the edges by 4 to 5 ps.

.. list-table:: Step bench
   :header-rows: 1

   * - Corner
     - Maximum step
     - Settle up
     - Settle down
     - Error at 5 ns, up
     - Error at 5 ns, down
     - CPU
   * - tt
     - 10 ps (default)
     - 3.379 ns
     - 2.293 ns
     - 0.0005 LSB
     - 0.0791 LSB
     - 559 s
   * - tt
     - 20 ps (chosen)
     - 3.382 ns
     - 2.302 ns
     - 0.0004 LSB
     - 0.0795 LSB
     - 352 s
   * - tt
     - 5 ps
     - 3.377 ns
     - 2.287 ns
     - 0.0004 LSB
     - 0.0789 LSB
     - 1017 s
   * - tt
     - 30 ps
     - 3.384 ns
     - 2.314 ns
     - 0.0004 LSB
     - 0.0800 LSB
     - 202 s
   * - tt
     - 35 ps
     - 3.386 ns
     - 2.605 ns
     - 0.0006 LSB
     - 0.0802 LSB
     - 213 s
   * - tt
     - 100 ps
     - 3.474 ns
     - 2.874 ns
     - 0.0076 LSB
     - 0.0737 LSB
     - 141 s
   * - tt
     - 100 ps, trtol=1
     - 3.429 ns
     - 2.671 ns
     - 0.0080 LSB
     - 0.0744 LSB
     - 221 s
   * - tt
     - 100 ps, trtol=0.1
     - 3.384 ns
     - 2.295 ns
     - 0.0052 LSB
     - 0.0782 LSB
     - 407 s
   * - ss_cold
     - 10 ps (default)
     - 2.749 ns
     - 2.847 ns
     - 0.1009 LSB
     - 0.0990 LSB
     - 662 s
   * - ss_cold
     - 20 ps (chosen)
     - 2.755 ns
     - 2.862 ns
     - 0.1008 LSB
     - 0.0993 LSB
     - 340 s
   * - ss_cold
     - 30 ps
     - 2.756 ns
     - 2.875 ns
     - 0.1006 LSB
     - 0.0994 LSB
     - 235 s
   * - ss_hot
     - 10 ps (default)
     - 3.108 ns
     - 3.398 ns
     - 0.0009 LSB
     - 0.1233 LSB
     - 633 s
   * - ss_hot
     - 20 ps (chosen)
     - 3.112 ns
     - 3.419 ns
     - 0.0009 LSB
     - 0.1233 LSB
     - 336 s

The power bench averages the supply currents over ten periods at code 255. The analog current is
flat there and reads the same in every printed digit at every step tried. The logic current comes in
spikes of about 160 fC at each clock edge. In the default record the 10 ps limit sets most steps
through the spikes, and with a larger maximum step and the default trtol of 7 the truncation control
lets those steps grow to 10 to 20 ps. The logic current then reads 0.96 to 1.29 % low at maximum
steps from 50 ps to 1 ns, with no trend between them. With trtol=0.3 the steps through the spikes
shrink and the logic current is 0.5 % low at tt and 0.2 % low at ss_cold. Above 1 ns the maximum
step hardly matters, because the clock corners and the truncation control set nearly every step, and
5 ns gave the same figures. The supply figure is the source's own voltage at every setting.

.. list-table:: Power bench
   :header-rows: 1

   * - Corner
     - Maximum step
     - Analog current
     - Logic current
     - Power
     - CPU
   * - tt
     - 10 ps (default)
     - 4.3857 mA
     - 15.951 uA
     - 8.0130 mW
     - 497 s
   * - tt
     - 1 ns, trtol=0.3 (chosen)
     - 4.3857 mA
     - 15.871 uA
     - 8.0129 mW
     - 199 s
   * - tt
     - 100 ps
     - 4.3857 mA
     - 15.798 uA
     - 8.0127 mW
     - 122 s
   * - tt
     - 1 ns
     - 4.3857 mA
     - 15.746 uA
     - 8.0126 mW
     - 39 to 79 s
   * - tt
     - 1 ns, trtol=1
     - 4.3857 mA
     - 15.833 uA
     - 8.0128 mW
     - 133 s
   * - tt
     - 5 ns, trtol=0.3
     - 4.3857 mA
     - 15.872 uA
     - 8.0129 mW
     - 184 s
   * - ss_cold
     - 10 ps (default)
     - 4.3305 mA
     - 13.506 uA
     - 7.1184 mW
     - 587 s
   * - ss_cold
     - 1 ns, trtol=0.3 (chosen)
     - 4.3305 mA
     - 13.479 uA
     - 7.1183 mW
     - 188 s

No maximum step meets the tolerance on the glitch bench. Its skews are the time between the
half-swing crossings of two segment currents. At ss_cold from 128 to 127 the thermometer current
passes its half level on a shoulder where it moves by about 1 uA a picosecond, so the crossing moves
with small changes of the waveform and with the spacing of the record. A 5 ps step moves the skews
at tt by 1.0 and 1.7 ps, which is 4 % and 8 %, and at ss_cold the skews are 2.38 and -0.81 ps, where
1 % is below 0.03 ps. The extractor run on every second point of the default record at ss_cold
already gives -3.37 or -1.57 ps for the skew down, depending on which half is kept. At 20 ps the
glitch areas also move by up to 1.2 % and the bus difference by 0.6 %.

.. list-table:: Glitch bench
   :header-rows: 1

   * - Corner
     - Maximum step
     - 127 to 128
     - 128 to 127
     - Bus difference
     - Skew up
     - Skew down
     - CPU
   * - tt
     - 10 ps (default, kept)
     - 7.038 pV·s
     - 9.680 pV·s
     - 27.98 mV
     - -26.52 ps
     - -20.66 ps
     - 558 s
   * - tt
     - 5 ps
     - 6.995 pV·s
     - 9.709 pV·s
     - 27.99 mV
     - -25.51 ps
     - -18.97 ps
     - 936 s
   * - tt
     - 20 ps
     - 6.994 pV·s
     - 9.792 pV·s
     - 28.13 mV
     - -26.07 ps
     - -23.66 ps
     - 316 s
   * - tt
     - 100 ps, trtol=1
     - 7.156 pV·s
     - 9.762 pV·s
     - 28.02 mV
     - -25.69 ps
     - -20.16 ps
     - 218 s
   * - ss_cold
     - 10 ps (default, kept)
     - 6.147 pV·s
     - 7.854 pV·s
     - 24.57 mV
     - 2.38 ps
     - -0.81 ps
     - 636 s
   * - ss_cold
     - 20 ps
     - 6.193 pV·s
     - 7.899 pV·s
     - 24.61 mV
     - 0.76 ps
     - -4.05 ps
     - 346 s

Power-up at a split code
------------------------

The function bench first judged power-up at code 0, where the out bus carries only its standing
sink, so neither the boost loop nor the offset servo showed in the figure. The bench now applies
code 128 from the start of the supply ramp and releases rst_n at 100 ns, the end of the ramp, so the
output registers capture code 128 at 150 ns. The code is held until the edge at 1210 ns and is
followed by the sequence 0 255 127 128 31 32 15 16, each code held three periods. powerup_ns is the
time from the start of the ramp to the output's last exit from 0.5 LSB of its mean over the last
2 ns of the hold. The extractor refuses a record that does not start at code 128 out of reset, that
holds a code of the sequence for other than three periods or out of order, that stops early, or
whose code 128 still moves by more than 0.05 LSB over the last five periods of its hold.

The bias starts near 260 ns at tt and 360 ns at ss_cold, and the output overshoots to about 2.5 mA
as the loop takes over. The overshoot decays into the band at 545 ns at tt and 608 ns at ss_cold,
where the output then dips to 0.43 LSB under its settled value at 686 ns before the servo brings it
back. A copy of the deck that holds code 128 until 4 us, run directly with ngspice on the netlist
that `signoff sim` wrote at tt and ss_cold with a 200 ps maximum step, shows how settled the
reference at 1210 ns is. The bus difference is within 3 uV of zero from 1.5 us on, but vbc and the
iref pin still creep up by 16 to 22 uV and about 8 uV between 1.5 and 4 us with a time constant near
1 us, which leaves the output at 1210 ns 0.034 to 0.036 LSB under its value at 4 us. That is less
than a tenth of the band, and the dip at ss_cold stays inside the band against either reference.

The tran line had left its maximum step at the default, 20 ps. Every figure of the deck was compared
at larger maximum steps with `signoff sim signoff/withstanddac.toml function --corner CORNER`,
schematic blocks with the drawn core extracted, the deck differing only in the fourth argument of
tran. Full scale (2.00306 mA at tt, 1.99883 mA at ss_cold) and zero scale (0.749944 and 0.752085 mA)
agree to 1.5 nA at every step. The sample difference below is the largest over the 24 settled
samples and the power-up reference, and the waveform difference is the largest from 50 ns before the
power-up time to the end, leaving out the first 10 ns after each clock edge. CPU time is user and
system time of the command, which varies by up to 30 % with the load of the machine.

======= ============ ========== ============ ============ ============ ==========
Corner  Maximum step error_lsb  powerup_ns   Samples      Waveform     CPU
======= ============ ========== ============ ============ ============ ==========
tt      20 ps        0.03938    544.63       reference    reference    1472 s
tt      200 ps       0.03939    544.47       0.0000 LSB   0.0100 LSB   441 s
tt      500 ps       0.03945    544.59       0.0000 LSB   0.0026 LSB   400 s
tt      1 ns         0.03959    544.55       0.0003 LSB   0.0052 LSB   346 s
tt      2 ns         0.03988    544.49       0.0007 LSB   0.0080 LSB   364 s
tt      5 ns         0.04009    544.41       0.0010 LSB   0.0114 LSB   352 s
ss_cold 20 ps        0.11627    607.62       reference    reference    1543 s
ss_cold 200 ps       0.11627    607.56       0.0001 LSB   0.0067 LSB   443 s
ss_cold 500 ps       0.11628    607.63       0.0001 LSB   0.0021 LSB   402 s
ss_cold 1 ns         0.11631    607.61       0.0004 LSB   0.0018 LSB   352 s
ss_cold 2 ns         0.11638    607.58       0.0012 LSB   0.0039 LSB   383 s
======= ============ ========== ============ ============ ============ ==========

The deck uses 1 ns. It is the largest of the steps tried that keeps every figure within 1 % of the
default step at both corners (error_lsb is 0.53 % high at tt), and larger steps save no time,
because the clock edges set the step for most of the run. At 2 ns error_lsb at tt is 1.27 % high.
From 500 ps up the waveforms differ by up to 0.08 LSB 5 ns after the full-scale step, where the
function bench takes no sample, so the step suits this bench and not the step bench.

The final deck gives the figures below at the four corners with `signoff sim
signoff/withstanddac.toml function --corner CORNER`, schematic blocks with the drawn core extracted,
and meets the function, full_scale and startup rows at each.

======= ========== ============= ============= ========== ==========
Corner  error_lsb  full_scale_ma zero_scale_ma powerup_ns CPU
======= ========== ============= ============= ========== ==========
tt      0.0396     2.0031        0.7499        544.6      411 s
ss_cold 0.1163     1.9988        0.7521        607.6      453 s
ss_hot  0.0627     1.9983        0.7510        623.2      360 s
ff_hot  0.0590     2.0060        0.7482        522.9      343 s
======= ========== ============= ============= ========== ==========

With three mismatch samples at ss_cold, `signoff sim -j 3 signoff/withstanddac.toml function
--corner ss_cold --samples 3`, schematic blocks with the drawn core extracted, the first codes after reset
are right in every sample. The settled error of the sequence stays under 0.2 LSB, and code 128 moves
by 0.006 LSB over the last 100 ns of its hold. The power-up time hardly changes, because it is set
by the decay of the start-up overshoot, which the mismatch barely moves. The four runs took 1759 CPU
seconds.

=========== ========== ============= ============= ==========
Run         error_lsb  full_scale_ma zero_scale_ma powerup_ns
=========== ========== ============= ============= ==========
nominal     0.1163     1.9988        0.7521        607.6
sample 1    0.1955     2.0101        0.7541        606.7
sample 2    0.1770     1.9961        0.7496        607.8
sample 3    0.1842     1.9967        0.7509        608.9
=========== ========== ============= ============= ==========

Ladder weights at the slow corner
---------------------------------

Over seeds 1 to 30 of the linearity bench at ss_cold (extracted core) the ladder's 15 to 16 step
inside every thermometer segment carried -0.22 to -0.26 LSB on average, and the nominal core gave
core_dnl 0.263 LSB at ss_cold against 0.012 LSB at tt. A scratch copy of the core's linearity deck,
run with `signoff sim` at tt, ss_cold, ss_hot and ff_hot on the core's subcircuits as schematics
with nominal devices, solved codes 14 to 17 and 238 to 241 and saved the current, vds, vgs and vth
of every branch switch and series dummy. It gave these DNLs at the steps 15 to 16 and 239 to 240:

========= =============== =============== =============== ===============
Corner    gates on vdda   attempt 1       attempt 2       gate taps
========= =============== =============== =============== ===============
tt        -0.005, -0.011  +0.091, +0.087  +0.065          -0.008, -0.007
ss_cold   -0.237, -0.276  -0.101, -0.133  -0.097, -0.132  -0.004, +0.010
ss_hot    -0.129, -0.145  -0.004, -0.017  +0.000, -0.014  +0.004, +0.015
ff_hot    +0.043, +0.041  +0.122, +0.120  +0.099          -0.005, -0.005
========= =============== =============== =============== ===============

Cause. Each series dummy stands in for the on-resistance that the two switches of the branch
beside it add, less half that of the branch beyond (Ron_4 - Ron_3/2 for the dummy next to the
ladder input). With its gate on vdda its source sits on the ladder node, 40 to 60 mV under the
branch switches' sources, which are the buses. At tt the switches have 0.51 to 0.57 V of overdrive
and that difference is a tenth of it: the dummy next to the input read 93.0 ohm against the 94.1
ohm it must stand for. At ss_cold the overdrive falls to 0.20 to 0.24 V (316 to 351 ohm a switch)
and the dummy, at 0.283 V, read 135.5 ohm against 149.7 ohm; every dummy was 4 to 14 ohm low, which
is the missing weight of the MSB step. The error is a share of node drop over overdrive, so it
cannot be sized away at one corner for all.

Attempt 1: the dummies were sized between the corners (W 10.75, 11.28, 11.60 and 11.78 um against
the switches' 6 um). That traded ss_cold for tt and ff_hot: +0.09 and +0.12 LSB at those, and still
-0.13 LSB at ss_cold. Attempt 2: switches and dummies twice as wide (12 um and 22.4 to 23.8 um),
first at the old ratio and then re-trimmed as in attempt 1 (only the worse of the two steps was
kept at tt and ff_hot). Wider switches lower every on-resistance, but the fraction that the dummy
misses is still node drop over overdrive: -0.17 and -0.21 LSB at ss_cold before the trim, -0.10 and
-0.13 after it, with twice the switch charge at every step.

Attempt 3, kept: the dummies' gates follow their sources. A string of eight res_high_po segments
(W = 1 um, L = 2.4 um) hangs from vdda and carries 4.7 uA from a nmos on the unit bias (vbn, L = 2
um, W = 3.35 um), so its taps sit about 5, 11, 22 and 43 mV under vdda at tt, the drops of the
ladder nodes n0 to n3 under the buses scaled by the share of the ladder current that flows there.
The poly string and the ladder's own poly track each other over process and temperature, and the
tap current follows the unit current. Each series dummy is now two branch-size fingers (W = 12 um,
nf = 2) with its gate on its tap, so it sees the branch switches' overdrive at every corner. The
terminator keeps its gate on vdda. The residual fell under 0.016 LSB at every corner. The taps add
one resistor row above the dummies in the drawn core, which grew from 94.26 x 362.22 um to 94.76 x
396.48 um, still DRC and LVS clean (`signoff run signoff/core.toml --only drc,lvs`).

On the extracted core, `signoff sim signoff/core.toml linearity --corner tt,ss_cold,ss_hot,ff_hot`
gave core_dnl 0.0091, 0.0258 (step 239), 0.0242 and 0.0072 LSB against 0.012, 0.263, 0.137 and 0.041
LSB before. Unit 8's source margin at code 128 is 77.6, 61.8, 79.8 and 89.3 mV and its cascode
margin 182, 251, 70 and 90 mV. The same fix on the converter, `signoff sim signoff/withstanddac.toml
linearity --corner ss_cold --samples 0` (schematic blocks, core extracted, before the amplifier
change below), gives 0.0258 LSB at step 239 and 0.0147 LSB of INL.

`make dummies` now runs at tt, ss (high resistors and capacitors) and ff (low ones), each at 1.62,
1.8 and 1.98 V and -40, 25 and 85 C, on schematic blocks. With the dummies the worst ladder step is
0.011 LSB at tt, 0.024 LSB at ss (1.8 V, -40 C) and 0.012 LSB at ff; with them shorted it is 3.1 to
3.4 LSB (doc/dummies.csv).

Boost amplifier headroom at fs, 1.62 V, 85 C
--------------------------------------------

At slow nmos, fast pmos, 1.62 V and 85 C, a crossing that the four locked corners leave out,
`signoff sim benches/crossings.toml loop --corner fs_hot_low_vdd` gave 42.7 dB of low-frequency loop
gain at code 255 (54.9 dB at code 0) against 70 to 82 dB at the four corners. An operating point of
the same netlist at code 255 showed the output-side pmos fold cascode (XMPR, L = 0.5 um, W = 8 um)
in triode: 0.20 V across it against 0.44 V of vdsat. Its gate came from a narrow lvt diode that ran
at 0.68 V of vdsat, and the node first sat only 0.51 V under a supply of 1.62 V at that corner,
shared between that cascode and its top source (0.31 V across, 0.20 V of vdsat).

The pmos cascodes are now 96 um wide (nf = 12), near weak inversion at 0.13 V of vdsat at that
crossing, and the top sources are 144 um by 1 um on a diode of their own fed 4.6 uA from the nmos
reference, 0.11 V of vdsat, so both stay saturated in the 0.52 V between first and the supply. The
cascode gate's diode is a short 1 um lvt device. At the crossing the cascode now has 0.18 V of
margin and its top source 0.10 V. Over the loop bench (schematic blocks, core extracted), loop
gain is 64.2 dB at the crossing and 78.4, 76.2, 75.7 and 77.4 dB at tt, ss_cold, ss_hot and ff_hot;
phase margin 70.7 degrees at the crossing and 66.7, 74.1, 69.6 and 60.1 degrees at the corners
(60.1 before at ff_hot). The wider cascodes load the first stage, so the crossover fell by about a
tenth: 135 to 216 MHz over the corners and both codes (143 to 242 MHz before), and 114 MHz at the
crossing at code 255 (105 MHz before). The linearity bench at the crossing (`signoff sim benches/crossings.toml
linearity --corner fs_hot_low_vdd --samples 0`) gives carry_offset_mv 0.0028 mV, against up to 0.10
mV before, and DNL 0.044 LSB. The step bench at ss_hot gives 3.17 ns up and 3.93 ns down (3.11 and
3.42 ns before) and the glitch bench at ff_hot 12.04 pV·s (12.22 before).

The fix holds on nominal devices but not in every mismatch sample. In `make crossings` (ten samples
at the crossing) carry_offset_mv is over 0.03 mV in five samples and reaches 0.096 mV in sample 6,
at the carry 31 to 32, as before the fix; DNL there is at most 0.258 LSB. At sf_cold (slow pmos,
fast nmos, 1.62 V, -40 C) the loop gain is 57.6 dB on nominal devices, against 58.9 dB in the run
of bdd9850, while carry_offset_mv stays at 0.014 mV. Neither is a row, and neither was
mended here; the device that loses its margin in those samples has not been found. Both stand in
signoff/pending.

Thirty seeds at tt and ss_cold
------------------------------

`make seeds` runs `signoff sim signoff/withstanddac.toml linearity --corner tt,ss_cold --samples 30`
(schematic blocks, core extracted, mismatch samples 1 to 30) and writes doc/seeds.csv, the worst
DNL and INL of each sample, and doc/seed_steps.csv, the five steps of each corner whose mean DNL
magnitude plus three sigma is largest. On the tree with the gate taps and the amplifier of the
entry above it took 57 min 45 s of wall time and 432 CPU-minutes on 8 cores. All 60 runs finished
and none is over a limit. The worst DNL is 0.342 LSB at tt and 0.351 LSB at ss_cold, both at the
carry 223 to 224 of sample 16; the worst INL is 0.337 and 0.361 LSB. Over samples 1 to 10, the ones
that CI runs, the worst DNL is 0.328 LSB at tt and 0.334 LSB at ss_cold.

The ladder's 15 to 16 step now averages +0.021 to +0.036 LSB at ss_cold over the eight segments
(-0.22 to -0.26 LSB in the finding's run with gates on vdda) and +0.008 to +0.009 LSB at tt. Its
sigma over the samples is 0.119 to 0.131 LSB at ss_cold and 0.077 LSB at tt, and the steps of one
sample move together (correlation 0.999 between 15 to 16 and 239 to 240), because every segment
shares the one ladder. Mean plus three sigma is 0.379 to 0.430 LSB at ss_cold, at or over the
design target of 0.4 LSB from 111 to 112 up (0.430 LSB at 239 to 240), and 0.24 LSB at tt. The thermometer
carries average -0.018 LSB with 0.10 to 0.14 LSB of sigma at both corners, so they come as close:
0.427 LSB at 159 to 160 at ss_cold. The sigma of the ladder step grows from tt to ss_cold, which
points at the switches' and dummies' threshold mismatch over a smaller overdrive rather than at
the resistors. The finding's run gave 0.08 to 0.09 LSB of sigma at ss_cold; that run was not
repeated on the earlier tree here, so whether the dummies, whose overdrive at ss_cold is now the
switches' 0.20 to 0.24 V rather than 0.28 V, add to the sigma is not shown. The target stands in
signoff/pending with these figures.

Dummies record in the datasheet
-------------------------------

.ci/run on a clean clone of 3d40c59 gave SIGNOFF PASS on both configurations and then failed at its
last step: the datasheet generator refused doc/dummies.csv, whose new process column its own copy of
the record's columns did not have, and no test read the committed record. The columns are now one
list in withstanddac/dummies.py that the writer and the datasheet both use, and
tests/test_datasheet.py reads the committed record. .ci/run on a clean clone of d3fc1d2 passed.

Continued static sweeps
-----------------------

Under ngbehavior=hsa, which signoff sets so that the kit reads, ngspice's .dc solves every point
from scratch by gmin stepping, so the linearity deck paid about 285 Newton iterations for each of
its 256 codes (Cost of the static sweep). The flag is read again whenever ngspice reads a file, so
the linearity, supply and tempco decks now unset it in their .control, after the netlist and the kit
have been read, and read a one-line command file (`*ng_script`, written by the deck itself into
its run folder); each .dc then starts every point from the point before. A continued point stops
as soon as its tolerances are met, so the decks tighten them first to reltol=1e-6, abstol=1e-14 and
vntol=1e-9; with looser settings a continued sweep at ss_cold was 2.7e-9 A off. The linearity
bench's sweep deck is benches/linearity.sp, so it continues too; its blocks deck solves five
operating points and a .noise and has no sweep.

The comparison reran the decks that the CI run of d3fc1d2 wrote (circuits as now), mismatch sample
9 for the converter's linearity bench and nominal devices for the core configuration, the supply
deck at each of its three temperatures and the tempco deck, each as CI ran it and with the lines
above, directly with ngspice, eight runs at a time on 8 cores, as CI runs them. The runs as CI ran
them gave CI's records exactly. The difference is the largest over every code (or supply or
temperature point) of the current in the load, and of the reference current for tempco. CPU is user
and system time of the ngspice run, summed over the three supply decks. Gmin counts the points
solved by gmin stepping, the first point of each sweep included.

.. list-table:: Continued static sweeps against the decks of d3fc1d2
   :header-rows: 1

   * - Deck
     - Corner
     - Largest difference (A)
     - CPU before (s)
     - CPU after (s)
     - Gmin before, after
   * - converter linearity, sample 9
     - tt
     - 7.0e-13
     - 172.1
     - 45.6
     - 256, 29
   * -
     - ss_cold
     - 3.4e-10
     - 224.2
     - 95.0
     - 256, 62
   * -
     - ss_hot
     - 4.1e-12
     - 131.4
     - 16.7
     - 256, 13
   * -
     - ff_hot
     - 3.0e-10
     - 150.8
     - 67.6
     - 256, 55
   * - core linearity, nominal
     - tt
     - 2.0e-13
     - 185.3
     - 42.5
     - 256, 28
   * -
     - ss_cold
     - 4.5e-10
     - 198.2
     - 77.7
     - 256, 45
   * -
     - ss_hot
     - 2.0e-13
     - 135.6
     - 24.7
     - 256, 16
   * -
     - ff_hot
     - 5.3e-12
     - 177.8
     - 61.2
     - 256, 47
   * - supply, -40, 25 and 85 C
     - tt
     - 2.0e-13
     - 14.5
     - 12.6
     - 15, 6
   * -
     - ss_cold
     - 2.0e-13
     - 13.7
     - 10.8
     - 15, 5
   * -
     - ss_hot
     - 2.0e-13
     - 14.4
     - 9.6
     - 15, 5
   * -
     - ff_hot
     - 1.0e-13
     - 13.3
     - 17.0
     - 15, 8
   * - tempco, codes 0 and 255
     - tt
     - 2.0e-13
     - 38.9
     - 8.2
     - 52, 4
   * -
     - ss_cold
     - 2.0e-13
     - 36.8
     - 5.6
     - 52, 2
   * -
     - ss_hot
     - 2.0e-13
     - 32.1
     - 4.6
     - 52, 2
   * -
     - ff_hot
     - 2.0e-13
     - 35.9
     - 11.0
     - 52, 6

Every point is within 4.5e-10 A (6e-5 LSB) of the sweep before, inside the 1e-9 A that was asked of
it, so no corner keeps the old setting. The supply decks gain nothing: five points cost little
beside reading the kit, and at ff_hot, -40 C the continued deck took 7.7 s against 4.8 s in one
pair of runs and 4.3 s against 4.3 s at 25 C, which is the spread of CPU times with eight runs on
the machine. They keep the continued sweep so that the three static decks solve alike.

The codes that still fall back to gmin stepping are not spread evenly. At tt they follow the
thermometer carries: a sweep from code 0 to 31 needed none, one from 0 to 35 fell back at 32, 33,
34 and 35, and a sweep that starts afresh at 32 (or 33) ran to 40 without one, so after one point
is solved from scratch the next few continued points fail too. Starting each thermometer segment
afresh (eight .dc lines appending to one record) cut the tt sweep from 42.0 s to 35.1 s of CPU, but
at ss_cold the fallbacks come every two to four codes inside a segment: in sample 9, sweeps from 224
to 225 ... 252 fell back first at 230 and then once in every two to four codes, 10 points by gmin
stepping from 224 to 255 with the first, whatever the tolerances (reltol 1e-5 or 1e-6, abstol
1e-12 to 1e-14, vntol 1e-8 or 1e-9). With an itl2 of 50 or 200 in place of 15 the whole sweep still
solved 61 points by gmin stepping, against 62. At ss_cold the segmented sweep took 95.7 s against 93.2 s, so the segments are not
used.

In CI the change took the linearity bench from 168 to 71 minutes of run folder time over its 40
runs and the core's twelve linearity runs from 56 to 15 minutes. With the core's configuration run
beside the converter's (`make test`), .ci/run on a clean clone of f3c978e took 32 min 19 s of wall
time and 185.5 CPU-minutes, against 58 min 11 s and 342 CPU-minutes on 3d40c59, and every static
row agreed with the run of d3fc1d2 to 1.3e-5 LSB (INL, ss_cold sample 9); DNL to 1e-7 LSB.

Glitch with the output stage and the amplifier drawn
----------------------------------------------------

With the output stage and the boost amplifier drawn and extracted beside the core, the midscale
glitch at ff_hot rose from 12.03 pV·s (CI run of f3c978e, both blocks schematics) to 15.02 pV·s, over
the 15 pV·s limit, and at tt from 9.58 to 12.20 pV·s, both in the 128 to 127 direction. Runs of
`signoff sim signoff/withstanddac.toml glitch --corner tt` with one block drawn at a time put most
of it on the amplifier: 10.63 pV·s with the output stage alone drawn and 11.68 pV·s with the
amplifier alone. The extraction adds 41.5 fF of wiring on first, the node that the compensation
sets, and 19.1 fF on ccz, of which 13.8 fF lies across XCC, so the loop's crossover at code 255 fell
from 174 to 150 MHz at tt and from 164 to 138 MHz at ff_hot, with the phase margin nearly unchanged
(61.0 against 60.1 degrees at ff_hot). The bus cascodes' own wiring, 117 fF on obus and 119 fF on
dbus inside the output stage, adds the rest. Each attempt below changed one device of
cells/boost_amp.spice, redrew the amplifier (DRC and LVS clean) and ran the glitch and loop benches
with all three blocks drawn.

.. list-table:: Glitch at ff_hot and loop with the drawn blocks
   :header-rows: 1

   * - Amplifier
     - Glitch at ff_hot (pV·s)
     - Phase margin at ff_hot (deg)
     - Crossover at ff_hot, codes 0 and 255 (MHz)
   * - as drawn first, XCC 0.29 pF, XRZ 1 kohm
     - 15.02
     - 61.0
     - 163, 138
   * - XCC 0.24 pF, to give back the crossover
     - 16.29 (13.12 at tt)
     - 50.0
     - 184, 157
   * - XRZ 1.5 kohm
     - 15.02
     - 60.3
     - 163, 138
   * - XRZ 0.7 kohm
     - 15.06
     - 56.1
     - 157, 135
   * - XCC 0.33 pF
     - 14.47
     - not run
     - not run
   * - XCC 0.37 pF (kept)
     - 13.83
     - 65.7
     - 134, 114

A faster loop with less margin made the glitch worse, and the zero's resistor hardly moved it, so the
glitch follows the loop's ringing after a carry rather than its speed. XCC is now 0.37 pF. With all
three blocks drawn the step has a slow tail again: `signoff sim signoff/withstanddac.toml step
--corner ss_hot,ss_cold` gave 7.46 ns up and 7.14 ns down at ss_hot and 6.13 and 5.77 ns at
ss_cold, with 1.55 LSB left 5 ns after the edge at ss_hot, against the 10 ns limit (3.17 and 3.93 ns
at ss_hot with both blocks schematics, and 3.71 and 3.81 ns with the output stage alone drawn).
XCC is not its cause, since 0.33 pF gave 7.40 and 7.15 ns at ss_hot; the step was not run with the
amplifier drawn at 0.29 pF, so which part of the drawn amplifier sets the tail is not yet shown. The
crossover's design target of 150 MHz is missed further (signoff/pending).

Magic extracts the servo's 0.35 um gate resistors XRA1 and XRA2 as res_high_po_0p35, the kit's
model of that fixed width, about 6.1 kohm at L=5 against the 5 kohm of the schematic's generic
res_high_po; LVS accepts the pair, and the extracted runs use the fixed-width model. The bus
capacitance budget of 0.6 pF each was not measured on the extracted converter; a quick AC run of the
output stage alone, with an approximate bias and not kept, read about 0.32 pF on obus at 100 MHz
against 0.19 pF for its schematic.


Sparse solver of the transient benches
--------------------------------------

ngspice 45 here factors the matrix with Sparse 1.3 unless a deck asks for KLU. The decks that
CI wrote for b78abfe (all three blocks drawn and extracted) were run directly with ngspice, once as
written and once with `.option klu` added, with signoff's start-up file; four to eight runs shared
the machine, so CPU times compare only within a row. Every figure below is the extractor's output
from each record, and each pair of records has the same number of time points.

.. list-table:: Sparse 1.3 and KLU, decks of b78abfe
   :header-rows: 1

   * - Deck and corner
     - Figures, Sparse and KLU
     - CPU, Sparse and KLU
   * - function, tt
     - the same in every printed digit (error_lsb 0.0786136, powerup_ns 517.623); the load current
       within 1 nA and the time points within 3.2 ps
     - 700 s, 420 s
   * - glitch, tt
     - the same in every printed digit (11.387 pV·s, skews -17.15 and -21.16 ps)
     - 1110 s, 774 s
   * - glitch, ff_hot
     - KLU gave CI's figures in every printed digit (13.8314 pV·s)
     - CI's run, 760 s
   * - step, ss_hot (`signoff sim`)
     - 7.46105 and 7.13957 ns against CI's 7.46105 and 7.13958 ns
     - not timed
   * - linearity bench's step deck, ss_cold, sample 9
     - every column within 1e-13 A or 6 pV
     - 34 s, 25 s
   * - linearity bench's sweep, ss_cold, sample 9
     - after the first code, gmin stepping and then source stepping failed at nearly every code
       and each fell back to a transient operating point; stopped after 12 min at about code 8
     - 244 s (Sparse), not finished

benches/clocked.spice, which the glitch, function, step and power decks include, and
benches/model_step.spice, the linearity bench's step deck, now ask for KLU. The static decks stay on
Sparse, and so does the blocks deck of the linearity bench, whose .noise KLU breaks.

The glitch bench's maximum step was then held against a 5 ps run at ff_hot, the corner that binds
its row, all three with KLU on the deck of b78abfe.

.. list-table:: Glitch bench at ff_hot, KLU
   :header-rows: 1

   * - Maximum step
     - 127 to 128
     - 128 to 127
     - Bus difference
     - Skew up, down
     - CPU
   * - 5 ps
     - 10.3625 pV·s
     - 13.8403 pV·s
     - 31.539 mV
     - -24.42, -23.00 ps
     - 1327 s
   * - 10 ps (the deck before)
     - 10.3901 pV·s
     - 13.8314 pV·s
     - 31.547 mV
     - -24.92, -23.32 ps
     - 760 s
   * - 20 ps (chosen)
     - 10.3746 pV·s
     - 13.8664 pV·s
     - 31.621 mV
     - -25.60, -24.69 ps
     - 429 s

At 20 ps the glitch areas and the bus difference lie within 0.3 % of the 5 ps run, as the 10 ps
run's do, and the skews within 1.7 ps, where 10 ps is 0.5 ps off; the skews are read on a shoulder
that moves with any change of the time grid (Maximum time step of the clocked benches). The glitch
bench now takes `tran 20p 332n`. Before the blocks were drawn, 20 ps had been within 1.2 % of 10 ps
at tt and ss_cold, which is what kept the default then; the 5 ps run at ff_hot shows that the 10 ps
record is itself 0.3 % from a finer one.


Direction of the static sweep
-----------------------------

The continued sweep of the linearity deck still falls back to gmin stepping at some codes (Continued
static sweeps), and each fallback starts from scratch: with `rusage all` after the sweep, codes 0 to
40 at ss_cold with mismatch sample 9 took 7468 Newton iterations with 9 fallbacks, nearly all of them
in the fallbacks, and 73 % of the CPU time went into loading the devices. The fallbacks fall at codes
0 (the first point), 1, 2, 14 and 16 of the first seventeen codes, and are not a matter of iteration
count or tolerance. Copies of CI's sweep deck of b78abfe, run directly with ngspice on codes 0 to 40
or 0 to 2, gave:

- itl2 of 40, 50, 100, 400 or 2000 in place of 15: the same fallbacks; 400 and 2000 only took longer.
- reltol=1e-3, abstol=1e-12 and vntol=1e-6 on codes 0 to 2: the same three fallbacks.
- vntol=1e-8, abstol=1e-12, rshunt of 1e12 or 1e14 ohm, gminfactor of 3 or 10: 8 or 9 fallbacks in
  41 codes, against 9.
- codes in steps of 0.5 and 0.25, with every bit ramped linearly between two codes: 7 fallbacks in
  81 points and 12 in 161, so a small step does not avoid them.
- spice3 gmin stepping (gminsteps of 3 to 20): at every code that the logs reached it failed, and so
  did source stepping, before a transient operating point; stopped after 300 s.
- KLU: see Sparse solver of the transient benches.

Only the direction of the sweep changed the count. Over two mismatch samples a corner of CI's decks,
all 256 codes each way:

.. list-table:: Newton iterations of the linearity sweep, up and down
   :header-rows: 1

   * - Corner, sample
     - Upward (fallbacks)
     - Downward (fallbacks)
   * - tt, 1
     - 17,123 (31)
     - 8,722 (15)
   * - tt, 4
     - 21,310 (36)
     - 16,709 (28)
   * - ss_cold, 9
     - 53,166 (66)
     - 36,851 (45)
   * - ss_cold, 3
     - 60,900 (75)
     - 44,709 (54)
   * - ss_hot, 3
     - 13,167 (18)
     - 8,872 (11)
   * - ss_hot, 7
     - 13,398 (18)
     - 8,115 (10)
   * - ff_hot, 2
     - 23,745 (43)
     - 33,405 (63)
   * - ff_hot, 5
     - 28,055 (51)
     - 32,074 (59)

Downward takes 18 % fewer iterations in all, fewer at three corners and more at ff_hot in both of
its samples; one direction is used at every corner. benches/linearity.sp, which the core
configuration and the linearity bench run, now sweeps from 255 to 0 and writes its record from code
0 up, in a plot of its own whose scale is the code, so that every reader of the record and the
extractor's check of the codes are unchanged. The load current of every code agrees with the upward
sweep within 3.3e-10 A at ss_cold and 2e-11 A at the other corners (samples 1, 3, 2 and 9 at tt,
ss_hot, ff_hot and ss_cold), and DNL and INL agree in every printed digit.

The deck used to subtract the saturation voltages that ngspice gives after the sweep, those of its
last code (255), from the node voltages of every code, so the cascode margins at codes 0 to 128 were
read against code 255's Vdsat. The deck now saves both saturation voltages at every code. The source
margins do not move (0.2 uV at most), and the cascode margins at codes 0, 16, 31 and 128 fall by 0.2
to 1.3 mV (ss_hot sample 1, code 0: 47.75 mV against 49.01 mV); code 255 is unchanged. No row of the
specification reads these margins.

In CI on a clean clone of 5ac076f the forty sweeps of the linearity bench fell back to gmin stepping
1495 times, against 1789 in the upward sweeps of b78abfe's run: 299 against 394 at tt, 257 against
420 at ss_cold, 104 against 170 at ss_hot and 835 against 805 at ff_hot (counts of the notes in the
sweeps' logs).

Why a continued point fails is not shown. ngspice starts each point of a .dc from a linear
extrapolation of the two points before (its device models predict their terminal voltages with the
ratio of the last two steps, which is 1 in a sweep), and every code moves bit lines by a full swing,
often back the way they came. A sweep that visits each code three times, with the bits a function of
a third of the swept value, fell back at 3 of codes 0 to 40 against 9, but its extra points cost
nearly as many iterations (6562 against 7468), and with two visits 6904; it was not taken further.


CPU time of CI and the load of the machine
------------------------------------------

The CPU time of one ngspice run moves with the load of the machine and between hours. The upward
sweep of CI's tt sample 1 (deck of b78abfe) took 83.5 s of user time alone, and 96, 132 and 116 s
beside 3, 5 and 7 glitch runs; the same deck had taken 55 s an hour earlier beside six other
sweeps. In CI the linearity bench counts its own ngspice CPU time: 100 CPU-minutes over its forty
runs on 5ac076f, with up to ten simulations at a time, against 91 on b78abfe, with eight, although
the sweeps of 5ac076f fell back to gmin stepping 16 % less often; ss_cold sample 9 took 216 s in CI
against 126 s beside three other runs. CI's CPU-minutes (user and system time of .ci/run) carry that
spread, so a change of a few per cent between two CI runs is not a change of the work. Two CI runs
an hour apart on the same circuits and benches (5ac076f and 66366d5, whose later commits changed only
the order of the bench list, which signoff does not follow, and documents) gave the same figures
and the same 1495 fallbacks, and took 29 min 41 s and 209.5 CPU-minutes, then 38 min 36 s and 275.6;
the linearity bench counted 99.9 and 130.7 CPU-minutes of ngspice. Two more, on 0edb743 and a658c99,
whose commits changed documents alone, made the same 1495 fallbacks and took 51 min 2 s and 369.7
CPU-minutes, then 49 min 4 s and 360.1, with 180.9 and 181.2 CPU-minutes of ngspice in the linearity
bench; the datasheet that a658c99's run generated differs from the one of 66366d5's run only in the
line that names the commit, and its plots are the same byte for byte.

`make test` now gives the converter's configuration every core and the block configurations a
quarter more, where the converter had three quarters before, so no core waits once the blocks'
runs have ended (17 minutes into the converter's 28 in the run of 5ac076f). 5ac076f also listed the glitch, function and
step benches first in signoff/withstanddac.toml, so that the long runs would start first, but
signoff started the benches in the order of the rows of the locked limits (function and linearity
first, glitch after the supply and step runs), so the list is back in its former order.

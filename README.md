# withstanddac

withstanddac is an 8-bit segmented current-steering DAC, hard IP for SKY130, that sets the
modulation current of a VCSEL driver. It sinks up to 2.0 mA full scale (7.8125 uA per LSB) from a
200 ohm load to the supply in parallel with 0.5 pF. Three thermometer-coded MSBs steer seven
250 uA unit cells through saturated nfet_01v8_lvt pairs. An eighth unit feeds an inverted R-2R
ladder of res_high_po whose five arms are steered by nfet_01v8_lvt triode pairs to an out bus or
a dump bus. Every series arm of the ladder carries an always-on dummy switch of half the branch
on-resistance, sized for its own node potential, and the terminating 2R arm carries a full-size
one, so the ladder stays R'-2R' as supply and temperature move the switch resistance. A
folded-cascode boost amplifier holds the out bus on the dump bus, and a 750 uA standing sink on
each bus keeps both bus cascodes conducting at every code. The thermometer decoder and the 12-bit
retiming register are SystemVerilog, synthesised onto sky130_fd_sc_hd and simulated as the kit's
transistor-level cells.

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

RESULTS_TABLE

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

On a fresh machine with the tools of this workplace (ngspice, Yosys with read_slang, the SKY130
kit under PDK_ROOT, Python 3 with NumPy and pytest, and the `signoff` command), the whole
converter at the typical corner runs with

    make function

and the tests, which are what CI runs, with

    make test

`make test` runs pytest on the extractors and the logic netlist typer, then `signoff run` on each
configuration in signoff/. `make sim BENCH=glitch CORNER=ss_cold` runs one bench at one corner.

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
| tests/ | pytest, with written cases in tests/cases/ |
| signoff/ | The locked limits, the configuration and the pending list |
| doc/ | Design review table and design notes |

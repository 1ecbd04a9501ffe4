# Arisegrom

Arisegrom is a 16 Kb via-programmed microcode ROM for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 105 C). It holds 1024 words of 16 bits in a 128 x 128 array of one-transistor cells, reads one word a clock through an 8:1 column mux, and senses each bitline with a StrongARM latch against a reference VREF from outside. What sets it apart is content-aware hybrid bitline segmentation: the ROM compiler `romc` looks at the code image and programs each column either as eight switched 16-cell segments or as one strapped line, and places dummy switch loads, so that every global bitline swings inside a narrow band and crosstalk from two discharging neighbours can't flip a victim that holds a 1.

## Block diagram

```
 CLK CE RST_N A[9:0]
        |
   sequencer (latches, clock gate) --PRE_N--> precharge (128) --far end = START--> pulse_gen
        | RA, SEL_EN                                                               | WLP      ^ RWL
   row_predecoder --PA/PB/PCW--> wl_driver x128 --WL--> array 128 x 128            |          |
        |          \--RPCW-----> replica wl_driver --RWL (128 gate loads)----------+----------+
        +--SS[7:0]--> seg_switch / seg_strap --> GBL x128 --col_mux 8:1--> sense_amp x16 --> out_latch --> DOUT[15:0]
                                                                              ^ VREF      ^ SAE = CLKG & DONE
```

## Results

The strip of five columns is now drawn in Magic and extracted (`doc/strip_layout.rst`), and every bench simulates the extracted strip inside the schematic slice. The table below predates it: its figures are from the schematic with estimated wire loads (`cparasitic`). The table comes from the whole `signoff run signoff/arisegrom.toml` that CI ran on clean clones of commits ea2a0ec and 2b8e2d4, which gave the same figures (SIGNOFF OPEN, every miss on the pending list); the X4 detail row comes from `signoff sim signoff/arisegrom.toml xcase4 --corner slow` on the same benches.

| Row | Corners | Value | Limit |
|---|---|---|---|
| function_typical, readback wrong reads (8 reads and a CE-low cycle at 100 MHz) | tt | 0 | 0 |
| function_corners | tt, slow, fast, sf, fs | 0 at each | 0 |
| access_time, clock to DOUT | slow 1.08 V | 3.595 ns | at most 4 ns |
| x1_reads to x9_reads | all five, 1.08 and 1.32 V | 0 in each of 90 runs | 0 |
| x1_margin to x9_margin, min(SM0, SM1) | slow 1.08 V 0 C | 200.7 mV (X6) to 240.3 mV (X1) | at least 60 mV |
| mismatch_reads | slow, 40 samples | 0 in each | 0 |
| mismatch_spread, sigma/mean of margin_mv | slow, 40 samples | 0.0041 (without the amplifier's own offset, see below) | at most 0.25 |
| read_power, scaled from the column bench | tt | 0.665 mW | at most 1.2 mW |
| standby_leakage, scaled from the column bench | fast 1.32 V 105 C | 7.96 uA | at most 12 uA |
| access_stretch (stretch goal) | slow | 3.595 ns, missed | at most 2.5 ns |
| x1_low_supply to x9_low_supply (stretch goal) | slow 0.96 V | no strobe: the read outlasts the 2.9 ns clock high | 0 |
| X4 detail: SM0, SM1, aggressor_mv, window_ns | slow 1.08 V | 668.5 mV, 238.9 mV, 1093.9 mV, 1.01 ns | |

At slow every 0-read discharges its bitline almost fully, so SM0 is about 590 to 760 mV and SM1, set by VOFF = 0.30 V less the coupled drop, is the smaller margin. Since the CI run in the table, each mismatch sample carries its sense amplifier's offset, measured by a trip search on the bit path with the sample's seed; three samples at slow gave margins of 206.5 to 231.5 mV and sigma/mean 0.058 (`signoff sim signoff/arisegrom.toml mismatch --corner slow --samples 3`, schematic; note in `doc/`: Sense offset in the mismatch margin). The benches start unpowered and raise the supplies over 200 ps (note in `doc/`: Operating point of the powered slice). Rows and parts not met or not built yet are listed in `signoff/pending`.

## Set-up

Two commands do all the set-up on a machine with the tools below:

| Command | What it does |
|---|---|
| `make` | compiles the built-in default image (`tests/cases/default.hex`) and the test images, draws their strips in Magic, builds the slice and sequencer netlists, and reads the default image back at the typical corner |
| `make test` | builds the same, installs the Python packages that the tests import when they are missing, and runs the tests (compiler, stimulus, slice generator, layout script, measurements, sequencer against its transistor netlist) |

The project needs ngspice, Magic, Netgen, KLayout, Yosys (with `read_slang`), Icarus Verilog, Python 3, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `make signoff` runs `signoff run signoff/arisegrom.toml`. `make crossings`, outside CI, runs the shortest bench of each block at the crossings of the specified ranges (`crossings/crossings.toml`) and writes their figures into `doc/crossings.rst`. `make reference`, outside CI, runs xcase4, xcase6, mismatch and readback at slow on the full slice with gear integration, the reference for the slice's stand-ins and the read benches' solver. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is on the pending list `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `layout/` | the hand-drawn unit cells of the strip and the Magic script that tiles them from the via map |
| `cells/` | leaf blocks, one SPICE subcircuit a file, with the reason for each size beside the device |
| `romc/` | the ROM compiler (image check, segmentation, dummies, via map, column report, strip netlist, read plans) |
| `rtl/`, `flow/` | the sequencer in SystemVerilog, its Yosys script and the gate-to-SPICE converter |
| `netlist/` | the generator of `rom_slice`, the critical-column netlist, and the Magic script behind its wire estimates |
| `benches/` | ngspice decks (`readback`, `xcase1` to `xcase9`, `xshort`, `mismatch`, `column`, `column_dummies`, `coupling`, `sense_offset`, `sense_history`, `idle_gate`), their shared includes, the stimulus generator and the measurement scripts |
| `signoff/` | the configuration, the cells and solver options it shares with the crossings (`signoff/include/cells.toml`), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings, outside CI, and the script that tabulates its run |
| `tests/` | pytest tests, generated images in `tests/cases/`, the planted fault in `tests/faults/` |
| `doc/` | design notes and the design review table |

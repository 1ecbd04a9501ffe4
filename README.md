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

All figures are from the schematic with estimated wire loads (`cparasitic`), not from an extracted layout, which is not drawn yet. Each comes from the `signoff sim signoff/arisegrom.toml BENCH --corner CORNER` run named beside it. The benches start unpowered and raise the supplies over 200 ps (note in `doc/`: Operating point of the powered slice); the X1 to X9 range was measured before that change, and only xcase4 has been run again since.

| Figure | Run | Value | Limit |
|---|---|---|---|
| readback errors (8 reads and a CE-low cycle at 100 MHz) | readback, tt | 0 | 0 |
| readback access_ns | readback, tt | 2.15 ns | (4.0 at slow) |
| X4 errors, SM0, SM1 | xcase4, slow 1.08 V 0 C | 0; 668.5 mV; 238.9 mV | 0; at least 60 mV |
| X4 aggressor_mv, window_ns, access_ns | xcase4, slow 1.08 V | 1093.9 mV; 1.01 ns; 3.58 ns | ; at least T_WL; 4.0 ns |
| X1 to X9 errors | xcase1 to 9, slow 1.08 V, before the supply ramp | 0 | 0 |
| X1 to X9 min(SM0, SM1) | xcase1 to 9, slow 1.08 V, before the supply ramp | 199 mV (X6) to 239 mV (X1) | at least 60 mV |
| mismatch errors, 4 samples | mismatch, slow 1.08 V, `--samples 4` | 0 | 0 |
| mismatch margin_mv, 4 samples | mismatch, slow 1.08 V, `--samples 4` | 216.5 to 217.6 mV, sigma/mean 0.002 | sigma/mean at most 0.25 |
| X1 at 0.96 V (stretch) | xcase1, slow, `--at vdd=0.96` | no strobe: the read outlasts the 2.9 ns clock high | 0 errors |

At slow every 0-read discharges its bitline almost fully, so SM0 is about 600 to 750 mV and SM1, set by VOFF = 0.30 V less the coupled drop, is the smaller margin. The mismatch margin does not yet include the sense amplifier's own offset, whose sigma is near 8 mV at slow (note in `doc/`: Sense offset in the mismatch margin); that item is open. The other corners, the 40 mismatch samples and the column bench are measured in CI by `signoff run`; rows not met yet are listed in `signoff/pending`.

## Set-up

Two commands do all the set-up on a machine with the tools below:

| Command | What it does |
|---|---|
| `make` | compiles the built-in default image (`tests/cases/default.hex`) and the test images, builds the slice and sequencer netlists, and reads the default image back at the typical corner |
| `make test` | builds the same and runs the tests (compiler, stimulus, sequencer against its transistor netlist) |

The project needs ngspice, Yosys (with `read_slang`), Icarus Verilog, Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `make signoff` runs `signoff run signoff/arisegrom.toml`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is on the pending list `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks, one SPICE subcircuit a file, with the reason for each size beside the device |
| `romc/` | the ROM compiler (image check, segmentation, dummies, via map, column report, strip netlist, read plans) |
| `rtl/`, `flow/` | the sequencer in SystemVerilog, its Yosys script and the gate-to-SPICE converter |
| `netlist/` | the generator of `rom_slice`, the critical-column netlist |
| `benches/` | ngspice decks (`readback`, `xcase1` to `xcase9`, `mismatch`, `column`, `sense_offset`) and the stimulus generator |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, generated images in `tests/cases/`, the planted fault in `tests/faults/` |
| `doc/` | design notes and the design review table |

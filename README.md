# Sukdrive

Sukdrive is a 16-row by 16-column 1T1C embedded DRAM packet buffer for a low-power radio SoC,
built at transistor level on SKY130 (sky130A). It has a 4-bit port and a read-restore cycle of
8 clocks at 400 MHz (20 ns). Every column has its own split-driving-line sense amplifier (SDSA),
and all 16 columns read and restore together. The bitcell is a thick-oxide nfet_g5v0d10v5 access
device with a cap_mim_m3_1 store, so that a wordline on VPP stores a full VDD.

Each amplifier is two identical inverters with their own sense lines. At sae the first
inverter (input BLT, output BLB) fires from its head and foot, after a lead the second
(input BLB, output BLT) fires, and a delay cell later full-on devices beside the feet close for
the restore. The feet are starved to a bias that a servo sets: a replica inverter, input tied
to output, and an error amplifier hold the replica's switching threshold at VBLP, so both
inverters of every column switch at VDD/2 at every corner. While eq is high the sense lines of
each column are shorted in pairs and linked to VSL, a mid-rail of their own.

Every block is hand-written SPICE and runs as transistors, and the sequencer is synthesised to
sky130_fd_sc_hd cells and runs as their transistors on VDDL. Every kit cell in the macro and its
benches runs as the kit's layout extracted with Magic (capacitance only), so it carries its
junction areas and its own wiring. The column is drawn with gdstk
(`layout/column.py`), passes DRC and LVS, and its extracted netlist is simulated on its own
(`signoff/column.toml`). The whole macro is still simulated on the schematic, with the drawn
column's bitline and firing-line wiring added as capacitors. What is not met or not built yet is listed in
`signoff/pending`, with its best figure.

## Block diagram

```
 CLK RST_N REQ WE ROW[3:0] COL[1:0] DIN[3:0]               DOUT[3:0] DVALID READY
   |                                                              ^
 +-v--------------------------------------------------------------+-------------+
 | sequencer on VDDL (rtl/sequencer.sv, synthesised to sky130_fd_sc_hd)          |
 |  wl_sel[15:0]  eq  sae  csel[3:0]  wen  wdata[3:0]                rdata[3:0] <-+
 +--+------------+---+---+----------+------+----------------------------------+  |
    |            |   |   +--> lead_delay --> sae2                             |  |
    v            v   v                                                        |  |
 wl_driver x16  line_driver: eq, eq_b, sae, sae_b, sae2, sae2_b, full         |  |
 (level shifter     |        servo (replica at VBLP) --> nbias                |  |
  to VPP)           v           v                                             |  |
 WL[15:0] ---> column x16: 16 bitcells on BLT, 16 dummies on BLB, precharge, |  |
               sense_amp with its own heads, feet and sense lines, column_io -- DL[3:0]
              vblp (VDD/2 buffer) --> VBLP      vsl (VDD/2 divider, in the vblp cell) --> VSL
```

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | array, 1.62 to 1.98 V |
| VPP | supply | wordline rail, 3.0 to 3.6 V |
| VDDL | supply | sequencer and clock, at the level of VDD |
| CLK | input | 400 MHz |
| RST_N | input | asserted low; an access in flight finishes its restore first |
| REQ, WE, ROW[3:0], COL[1:0], DIN[3:0] | input | taken at the rising edge where READY and REQ are both high |
| READY | output | high when idle and in the last clock of an access, so accesses run back to back |
| DOUT[3:0], DVALID | output | read word, held from the edge that raises DVALID until the next read |

Bit b of word COL is stored in column 4b+COL. DVALID stays low until the reset synchroniser has
released. After power-up, hold RST_N low for at least 10 clocks with CLK running, and start the
first access no sooner than 5 us after VDD and VPP are up, when VBLP has settled.

## Results

The figures below come from the CI run of commit 08b4f6e on a clean clone (`.ci/run`,
2026-12-25, 19:08), on the schematic with the drawn column's bitline and line wiring as
capacitors and every kit cell extracted, and column_signal and column_wl_split from the same
run's `signoff run signoff/column.toml` on the extracted column. Worst is over the five locked
corners (split, cycle and loops at -40 C and 85 C at each). The sign-off configuration ended
SIGNOFF OPEN, with only rows on the pending list failing, and the column configuration SIGNOFF
PASS.

| row | limit | worst | where | status |
|---|---|---|---|---|
| rw_typical, rw_every_corner | 0 bits | 0 | every corner | met on the schematic |
| rw_slow_cold (project row) | 0 bits | 0 | ss -40 C | met on the schematic |
| checkerboard, both patterns, sequencer in d_cosim | 0 bits | 0 | every corner | met on the schematic |
| bitline_signal | at least 150 mV | 180.6 mV | sf -40 C | met on the schematic |
| column_signal, extracted column | at least 150 mV | 201.5 mV | sf 85 C | met |
| wl_split | at most 4 ns | 1.02 ns | ss 85 C | met on the schematic |
| column_wl_split (project row), extracted column | at most 4 ns | 1.10 ns | ss 85 C | met |
| cycle_time | at most 20 ns | 19.60 ns | ss -40 C | met on the schematic |
| read_data_margin (project row) | at least 0.5 ns | 0.88 ns | ss -40 C | met on the schematic |
| loop_stability (servo and VBLP) | at least 45 deg | 53.8 deg | ff 85 C | met |
| loop_startup (servo and VBLP) | at most 10 mV | 6.9 mV | fs -40 C | met |
| precharge_settled (project row) | at most 20 mV | 4.8 mV | sf | met |
| vblp_level (project row) | at most 10 mV | 6.4 mV | fs | met |
| model_split | within 15% | -2.64% | ff | met, model against the schematic |
| model_signal (project row) | at least 150 mV | 203.3 mV | sf | met on the model |
| logic_mismatches, logic_accesses, logic_reset_unknowns | 0, at least 10000, 0 | 0, 10244, 0 | RTL in Icarus | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 0.08 ns, 0.07 ns | cold, fast Liberty | met |
| flow_violations, flow_period, flow_derate | 0, at most 2.5 ns, at least 5% | 0, 2.5 ns, 5% | | met |
| offset, 40 samples | within 50 mV | no figure: 6 of 200 runs did not split by VDD/6; 50.1 mV at ff over its 40 | ss, sf, ff | missed, pending |
| energy | at most 4 pJ | 7.54 pJ | tt | missed, pending |
| thin_oxide_peak (project row) | at most 1.98 V | 2.042 V | ff 85 C | missed, pending |
| retention (stretch) | at least 100 us | 8.51 us | sf 85 C | missed, gates nothing |

The offset's mean plus three sigma over the runs that gave a figure is 50.1 mV at ff and 47.8 mV
at tt, and within 50 mV at the other corners (computed from the run's post logs); 5 runs at ss
and 1 at sf did not split by VDD/6 at T5 in some trial, so the row has no figure.

The column configuration's column bench runs the drawn column, extracted, in column 0 among
15 schematic columns, and holds column_signal and the project row column_wl_split (the same
definition and limit as wl_split) at every corner and both temperatures in CI.

Outside CI, the whole macro ran with the present drawing extracted in all 16 places and
without the estimated bitline loads (a configuration that lists the column with its layout,
made for these runs and not committed), on the design of commit 901bca0, with `signoff sim`
on 2026-12-25 from 03:38:

| row | bench | worst extracted | where |
|---|---|---|---|
| bitline_signal | split, 10 runs | 200.15 mV | sf 85 C |
| wl_split | split, 10 runs | 1.546 ns | ss 85 C |
| checkerboard, both patterns | checkerboard, sf and fs | 0 bits | 4 runs |

The schematic gave 190.7 mV and 1.03 ns at the same corners in the CI run of 2e0448e. The
extracted checkerboard runs took 596 to 656 s each with six simulations on the machine,
against 339 s for a schematic run at sf with two others, so its ten runs would add about 45
CPU-minutes to a CI run that already takes more than its 240 (see `ci_time` on the pending
list).

Earlier, the whole macro was also run with the extracted column in all 16 places and without the
estimated bitline loads, with the first drawing of the column, before the firing-line wiring
entered the schematic. `signoff sim` runs on 2026-12-24 gave these figures, beside
schematic runs of the same day.

| row | bench and corner | extracted | schematic |
|---|---|---|---|
| bitline_signal | split, sf 85 C | 181.7 mV | 186.5 mV |
| bitline_signal | split, fs 85 C | 212.9 mV | 227.1 mV |
| wl_split | split, ss 85 C | 1.49 ns | 1.02 ns |
| checkerboard, pattern 0 | tt | 0 bits | 0 bits |
| rw_typical | tt | 0 bits | 0 bits |
| rw_every_corner | ss | 0 bits | 0 bits |
| cycle_time | cycle, tt -40 C | 19.25 ns | 16.25 ns |
| energy | tt | 13.05 pJ | 5.90 pJ |
| precharge_settled | tt | 31.6 mV | 12.8 mV |
| thin_oxide_peak | stress, ff | 2.294 V | 2.038 V |
| cycle_time | cycle, ss -40 C | 3 bits read wrong | 18.26 ns |
| offset | offset, tt, 2 samples | no value, every trial resolved low | -25.5 and 11.6 mV |

The table above was run with the first drawing of the column, whose firing and equaliser lines
carried 190 to 320 fF each across the 16 columns. The firing lines are now single spaced tracks
of 3.8 to 4.1 fF a column and eq 12.2 fF, and the sense lines were redrawn short on the side
that the starved foot discharges (Design failures, Offset of the drawn sense lines). The
schematic's line drivers carry that wiring. With the present drawing extracted in all 16 places,
the offset bench at tt gave 16.7 to 27.3 mV in 4 samples, and 12.2 and 14.6 mV with no mismatch
against 7.2 and 10.0 mV on the schematic (`signoff sim`, 2026-12-24). The checkerboard at tt on
the extracted column, with the drawing before the sense lines were redrawn, took 1048 and 1063 s
of CPU a run against about 490 s on the schematic, with 0 bits wrong in both. The cycle bench
cannot run on it yet, because its preloaded stores are named by their schematic path. The
sign-off configuration keeps the schematic column, since the whole configuration extracted
would not fit CI's 240 CPU-minutes.

## Sequencer layout

The macro instantiates the sequencer as Yosys maps it (`syn/synth.tcl`): abc maps for delay at
the ss_n40C_1v60 Liberty corner and then buffers and sizes the gates, and the cells that the flow
leaves out are left out here too. That netlist has no clock tree, so the port's clock buffer
drives every register and gate. `make timing` times it with OpenSTA at ss_n40C_1v60,
ss_100C_1v60 and ff_n40C_1v95 with its clock propagated, under `flow/sequencer.sdc`.

The sequencer also goes through the kit's stock OpenROAD flow (ORFS, platform sky130hd) from
`rtl/sequencer.sv` to the routed and filled layout, by `flow/run.sh` (`make flow`), with all of
its work under `build/flow`. The flow times and repairs the layout at three Liberty corners in
one session, slow (ss_100C_1v60), cold (ss_n40C_1v60) and fast (ff_n40C_1v95), with a 2.5 ns
clock and a 5% early and late derate on cells and nets (`flow/sequencer.sdc`). Its own
half and full adder map is switched off, since that map reaches past the list of cells it must
not use, and the outputs are buffered with buf_2. `measure/flow.py` takes the figures from the
flow's final report, the detailed router's DRC report and log, and the final SDC, and the command
bench `flow` prints them. The script fails when the flow fails or a report is missing or
unreadable.

The port budgets count from the mean clock arrival at the registers, since the port's neighbours
run on the same tree. The array samples nothing on the clock, so its controls are held to a
half clock from their own register's edge instead, which keeps the schedule's order at the array.
rdata is set up by a read's column select from T3, two clocks ahead of its register; the cycle
bench holds that path (read_data_margin) and the SDC gives rdata the inputs' budget.

| ports | budget | drive or load |
|---|---|---|
| REQ, WE, ROW, COL, DIN, RST_N, rdata | arrive 0.5 ns after the mean clock arrival | buf_2 |
| READY, DVALID, DOUT | arrive 0.5 ns before the next mean clock arrival | 10 fF |
| wl_sel, eq, sae, csel, wen, wdata | at the pin within 1.25 ns of the launching edge at the register | 10 fF |

The structure that meets these budgets at the slow and cold corner:

- READY is a register, loaded a clock ahead from the present phase, and a second copy of four
  times the drive feeds the banks' data inputs. Each clock gate's own terms are registered a
  clock ahead as well, so every gate enable is one register and one kit cell from the clock.
- REQ and WE meet the other terms of each gate enable, of READY's next state and of the
  counter's bit 2 in one kit cell (a21o, a31o, a21boi), since the gates' clock pins sit near
  the root of the tree, ahead of the mean register clock that the input budget counts from.
- The data gate's term reads we_held through a copy on the free clock, because we_held itself
  leaves the access gate's subtree late.
- sae and close are decoded a clock ahead into strobe-bank registers, so the half-clock paths to
  the falling-edge registers are flop to flop.
- The phase register is three dfxtp_4 cells, the access bank's gate a dlclkp_4 and the other two
  dlclkp_2. The tree takes the gates as plain sinks, and the inputs are not buffered.

The failures that led here are in Design failures, Sequencer timing with the cells' own
parasitics, and the sequencer's energy is in the datasheet, Energy by block.

`make timing` on the netlist of this design (2026-12-25) gave these worst slacks, with the
SDC's 5% derate:

| Liberty corner | setup | hold |
|---|---|---|
| ss_n40C_1v60 | 0.202 ns | 0.149 ns |
| ss_100C_1v60 | 0.287 ns | 0.241 ns |
| ff_n40C_1v95 | 0.954 ns | 0.140 ns |

`signoff sim signoff/sukdrive.toml flow` on 2026-12-25 gave these figures on the routed layout,
in 173 s of CPU (157 s user and 16 s system).

| row | limit | figure | status |
|---|---|---|---|
| flow_setup_slack | at least 0 ns | 0.08 ns, cold corner | met |
| flow_hold_slack | at least 0 ns | 0.07 ns, fast corner | met |
| flow_violations | 0 | 0 | met |
| flow_period | at most 2.5 ns | 2.5 ns | met |
| flow_derate | at least 5% | 5% | met |

## Sequencer bench

The `logic` bench (`scripts/logic_bench.py`) runs two Icarus simulations of `rtl/sequencer.sv`
as RTL and prints the three logic figures.

`model/logic_bench.sv` drives the macro's port with a fixed seed, with the sequencer driving the
array model. It first writes every word, then runs bursts of one to eight back-to-back accesses
with idle gaps of up to five clocks between them. Rows, words, data and direction are random, and
in one access in sixty RST_N is pulled low for one to four clocks at one of its eight clocks. A
reference memory in the bench follows every write.

- Every read is compared with the reference word at DVALID, and a read that never delivers is
  wrong.
- Once an access has closed its row, every cell of that row must hold its reference bit within
  0.18 V (a tenth of VDD) of its rail, so a weak restore is found even where the word still
  reads back right.
- The row that is open when RST_N falls is marked unknown until each of its words is written
  again. Reads of unknown words are counted but not compared.

An access counts once in logic.mismatches however many of its checks fail, and logic.accesses
counts the accesses that were compared. The bench stops with an error if a row, word, direction or
data value was never taken, or if the sequencer stops taking requests.

`model/reset_bench.sv` takes RST_N low at every clock and half clock of a read and of a write,
for 1, 3 and 9 clocks, and also at power-up with every register unknown. All 33 output bits are
sampled a quarter period after every edge, from the fall of RST_N until ten clocks after its
release, and logic.x_after_reset counts the outputs found X or Z. Any unknown output fails the
bench.

The model runs on its own defaults, which are near the tt parameters that the model bench
extracts but not equal to them (the equaliser's delay is 2.0 ns against 1.53 ns at tt). It takes
50 ps steps through the charge sharing and a falling wordline and steps of up to 1.25 ns
elsewhere (see the array model note). Figures from `signoff sim signoff/sukdrive.toml logic` on
commit 71c8728:

| figure | value | run |
|---|---|---|
| logic.mismatches | 0 | 10430 accesses taken, 186 of them cut by RST_N |
| logic.accesses | 10244 | every row, word and direction at least 64 times |
| logic.x_after_reset | 0 | 97 resets |

The run took 97 s of CPU, 96.0 s of it in Icarus, and an earlier run of the same bench 92 s. With
the early-equalise fault (`tests/faults/early_equalise.patch`) applied to a copy of the tree,
10056 of the 10244 accesses were wrong, in 114 s of CPU, and the first it reported left cells at
0.31 to 0.49 V for a 0 and 1.49 V for a 1. The port alone does not show it: in a run of 2000
accesses with the fault, every read returned its word. We also ran the bench with the parameters
that the model bench extracts at tt in place of the defaults. There 1502 accesses gave no
mismatch, and with the fault the first cells reported stood at 0.68 V and 1.14 V, where the
equaliser's delay is 1.53 ns against the default 2.0 ns.

## Using it

The project needs these tools on the machine: ngspice 45, Yosys with read_slang, Icarus Verilog,
Magic, Netgen and KLayout, Python 3 with NumPy, pytest and gdstk, the sky130A kit under
`$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the
specification's locked limits. Only a run of `signoff` whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make demo     # writes and reads a pattern at tt with the sequencer in Icarus, printing each access
make layout   # draws the column into build/gds/column.gds
make test     # unit tests, then signoff run on signoff/sukdrive.toml and signoff/column.toml
```

`make demo` runs the twelve accesses of `benches/rw.seq` through the transistor array at tt and
prints each access as its restore completes, then the words read and the bits wrong. It took 51 s
on this machine (2026-12-24), against 9 min 37 s with the sequencer as transistors.

`.ci/run` runs `make test` with an empty home folder and prints `signoff/pending`. Other targets
are `make tables` (the gm/ID, switch and delay tables in `tables/` that the sizes come from),
`make rtl` and `make cosim` (the synthesised sequencer as a SPICE netlist and as an Icarus image for
d_cosim), `make timing` (OpenSTA on that netlist), `make flow` (the sequencer through the OpenROAD flow), `make picture`
(`doc/column.png` from the drawn column) and `make datasheet` (the split bench at every corner,
40 samples of each offset bench at tt and the energy bench at every corner, about 35
CPU-minutes two runs at a time, then the datasheet's plots in `doc/`). `make records` runs March C-, the checkerboard, the walking
patterns and the hold time at 85 C on the array model, outside CI (about 17 CPU-minutes, see
Records on the array model).

## Contents

| path | contents |
|---|---|
| `ip/` | leaf blocks (bitcell, dummy, precharge, vblp, sense_amp, servo, line_driver, lead_delay, wl_driver, column_io) and the levels column, array and sukdrive |
| `layout/` | the column's gdstk drawing and its picture |
| `rtl/` | the access sequencer |
| `model/` | the real-number SystemVerilog model of the array, its split bench, and the sequencer's logic and reset benches |
| `syn/` | Yosys script, the netlist-to-SPICE converter and the netlist's timing script |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and run script |
| `benches/` | ngspice decks, one per bench or block run, and the access sequences they run |
| `measure/` | Python that reads the waves a deck writes and prints figures (port words, cycle time, energy, split, offset, loops, the model's parameters), and the reader of the flow's reports |
| `scripts/` | the device-table generator, the generators of the benches' load netlists, the model and logic benches, the demo and the datasheet's plots |
| `signoff/` | the configurations, the locked limits, the list of kit cells run extracted and the pending list |
| `tests/` | unit tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its plots, design review, design failures, crossings, the drawn column, the array model, the records on it and run times |

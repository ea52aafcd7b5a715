# Sukdrive datasheet

Sukdrive is a 16-row by 16-column 1T1C embedded DRAM packet buffer on SKY130 (sky130A) with a
4-bit port. One access, a read with its restore or a write, takes 8 clocks of 400 MHz (20 ns).
The bitcell is a thick-oxide nfet_g5v0d10v5 access device with a cap_mim_m3_1 store of about
25 fF, so a wordline on VPP stores a full VDD. Every column has its own split-driving-line sense
amplifier (SDSA), and all 16 columns read and restore together. Bit b of word COL is stored in
column 4b+COL.

Each amplifier is two identical inverters. The first (input BLT, output BLB) fires from its own
sense lines UP1/DN1 at sae, and the second (input BLB, output BLT) fires from UP2/DN2 a lead later
at sae2. Each head is a plain PMOS switch. Each foot is starved to nbias, which a servo sets so that
a replica inverter switches at VBLP (VDD/2). Full-on NMOS devices close beside the feet for the
restore. While eq is high the sense lines of each pair are shorted and linked to VSL, their own
mid-rail, and the bitlines are equalised to VBLP from a buffered VDD/2 reference. The sequencer is
synthesised to sky130_fd_sc_hd cells and runs from its own rail VDDL.

All blocks are transistor-level SPICE. The column is drawn and passes DRC and LVS, and the
whole macro is simulated on the schematic column with the drawn column's bitline and line wiring
added as capacitors, and with every kit cell extracted from the kit's layout (capacitance only). Every figure below names its run and its view (schematic, extracted or
model).

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | array |
| VPP | supply | wordline rail |
| VDDL | supply | sequencer and clock, at the level of VDD |
| CLK | input | 400 MHz |
| RST_N | input | asserted low; an access in flight finishes its restore first |
| REQ, WE, ROW[3:0], COL[1:0], DIN[3:0] | input | taken at the rising edge where READY and REQ are both high |
| READY | output | high when idle and in the last clock of an access, so accesses run back to back |
| DOUT[3:0], DVALID | output | read word, held from the edge that raises DVALID until the next read |

DVALID stays low until the reset synchroniser has released. After power-up, hold RST_N low for
at least 10 clocks with CLK running, and start the first access no sooner than 5 us after VDD
and VPP are up, when VBLP has settled. The contents after power-up are undefined.

## Operating conditions

| parameter | min | typ | max |
|---|---|---|---|
| VDD, VDDL | 1.62 V | 1.80 V | 1.98 V |
| VPP | 3.0 V | 3.3 V | 3.6 V |
| temperature | -40 C | 27 C | 85 C |
| clock | | 400 MHz | 400 MHz |

The design is verified at five corners, each at -40 C and 85 C for the signal, split, cycle and
loop rows.

| corner | devices | VDD | VPP | temperature | passives |
|---|---|---|---|---|---|
| tt | typical | 1.80 V | 3.3 V | 27 C | typical |
| ss | slow N, slow P | 1.62 V | 3.0 V | 85 C | high |
| ff | fast N, fast P | 1.98 V | 3.6 V | -40 C | low |
| sf | fast N, slow P | 1.62 V | 3.0 V | 85 C | low |
| fs | slow N, fast P | 1.62 V | 3.0 V | -40 C | high |

## Read and write timing

T0 is the rising edge that takes REQ. The sequencer's outputs leave their flops on these edges,
and each reaches the array through a kit buffer (the benches add 0.7 ns of clock-to-output, the
figure at ss_100C_1v60).

```
clock edge   T0      T1    T1f   T2      T3      T4      T5    T5f   T6      T7      T0
ns           0       2.5   3.75  5       7.5     10      12.5  13.75 15      17.5    20
             |       |     |     |       |       |       |     |     |       |       |
eq      ‾‾‾‾‾\_________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
WL      _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________
sae     ___________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________
sae2    _______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________
write   _________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________________
read    _________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________
READY   ‾‾‾‾‾\_______________________________________________________________/‾‾‾‾‾‾‾‾‾‾
```

| edge | action |
|---|---|
| T0, 0 ns | eq falls, the row is decoded and its wordline rises to VPP, and the cell shares its charge with BLT |
| T1 falling, 3.75 ns | sae fires every first inverter, and the lead delay raises sae2 about 1 to 1.6 ns later |
| T2 to T4, 5 to 10 ns | on a write, csel and wen force BLT and BLB of the four selected columns |
| T3 to T5, 7.5 to 12.5 ns | on a read, csel joins BLT of the four selected columns to the data lines |
| T5, 12.5 ns | rdata is registered into DOUT, DVALID rises, and the wordline falls |
| T5 falling, 13.75 ns | sae falls, and eq rises at the array once both sae2 lines are low |
| T7, 17.5 ns | READY rises for the next T0 |

Every access reads and restores the whole row, and a write overwrites its four columns while the
row is latched, so a write is a read-modify-write of one word.

A read selects its column at T3, two clocks before rdata is registered, so the array's select
buffer, the read switch and the data line have two clocks at the slow corner. At ss -40 C the
latch is still completing its split then, and the data line's charge pulls BLT back for a
while without changing the decision.

## Results

### At every corner

Every figure in this table is from the CI run of commit 08b4f6e on a clean clone (2026-12-25,
19:08), on the schematic with the drawn column's wiring as capacitors and every kit cell
extracted, or on the model where the row says so. CI runs the energy bench at tt alone; the
row energy at the other corners is from `signoff sim signoff/sukdrive.toml energy --corner
ss,ff,sf,fs` on the same design (2026-12-25).

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| bitline_signal, -40 C (mV) | at least 150 mV | 239.6 | 242.9 | 232.5 | 180.6 | 238.4 |
| bitline_signal, 85 C (mV) | at least 150 mV | 237.2 | 238.7 | 228.5 | 188.9 | 231.6 |
| wl_split, -40 C (ns) | at most 4 ns | 0.529 | 0.736 | 0.386 | 0.517 | 0.716 |
| wl_split, 85 C (ns) | at most 4 ns | 0.715 | 1.018 | 0.500 | 0.696 | 0.899 |
| cycle_time, -40 C (ns) | at most 20 ns | 17.19 | 19.60 | 16.20 | 18.81 | 18.66 |
| cycle_time, 85 C (ns) | at most 20 ns | 17.30 | 18.86 | 16.24 | 18.27 | 17.87 |
| read_data_margin, -40 C (ns) | at least 0.5 ns | 2.89 | 0.88 | 3.48 | 0.98 | 2.55 |
| read_data_margin, 85 C (ns) | at least 0.5 ns | 2.60 | 1.18 | 3.28 | 1.63 | 2.23 |
| rw and checkerboard (bits wrong) | 0 | 0 | 0 | 0 | 0 | 0 |
| rw_slow_cold, -40 C (bits wrong) | 0 | | 0 | | | |
| loop_stability, worse of -40 C and 85 C (deg) | at least 45 deg | 57.7 | 60.1 | 53.8 | 55.2 | 58.2 |
| loop_startup, worse of -40 C and 85 C (mV) | at most 10 mV | 0.86 | 2.54 | 0.67 | 0.65 | 6.87 |
| precharge_settled (mV) | at most 20 mV | 0.7 | 4.6 | 0.4 | 4.8 | 3.4 |
| vblp_level (mV) | at most 10 mV | 1.4 | 3.8 | 1.6 | 5.2 | 6.4 |
| model_split (%, model) | within 15% | -1.14 | +2.56 | -2.64 | -0.50 | +1.95 |
| model_signal (mV, model) | at least 150 mV | 253.5 | 250.9 | 249.2 | 203.3 | 251.4 |
| row energy (pJ) | at most 4 pJ at tt | 7.54 | 7.22 | 9.70 | 5.95 | 5.85 |
| retention, 85 C (us) | at least 100 us (stretch) | 147.1 | 551.9 | 36.5 | 8.5 | 1460.5 |
| thin_oxide_peak, -40 C (V) | at most 1.98 V | | | 2.038 | | |
| thin_oxide_peak, 85 C (V) | at most 1.98 V | | | 2.042 | | |

The checkerboard ran both patterns at every corner with the sequencer in Icarus through
d_cosim, and rw with the sequencer as transistors.

### Against the specification

| row | limit | figure | run and view | status |
|---|---|---|---|---|
| checkerboard and its inverse | 0 bits | 0 at every corner | CI run of 08b4f6e, schematic with drawn wiring | met on the schematic; 0 at sf and fs with the column extracted in all 16 places, outside CI, on the design of 901bca0 |
| bitline_signal | at least 150 mV | 180.6 mV at sf -40 C | CI run of 08b4f6e, schematic | met on the schematic; 200.2 mV with the column extracted in all 16 places, outside CI, on the design of 901bca0 |
| column_signal, the drawn column alone | at least 150 mV | 201.5 mV at sf 85 C | CI run of 08b4f6e, extracted | met |
| wl_split | at most 4 ns | 1.02 ns at ss 85 C | CI run of 08b4f6e, schematic | met on the schematic; 1.55 ns with the column extracted in all 16 places, outside CI, on the design of 901bca0 |
| column_wl_split (project row), the drawn column alone | at most 4 ns | 1.10 ns at ss 85 C | CI run of 08b4f6e, extracted | met |
| cycle_time | at most 20 ns | 19.60 ns at ss -40 C | CI run of 08b4f6e, schematic | met |
| offset, mean and three sigma | within 50 mV | 50.1 mV at ff over the 40 runs there; 6 of 200 runs without a figure | CI run of 08b4f6e, schematic | missed, pending |
| energy | at most 4 pJ | 7.54 pJ at tt | CI run of 08b4f6e, schematic | missed, pending |
| model_split | within 15% | -2.64% at ff | CI run of 08b4f6e, model against schematic | met |
| logic rows, flow rows | | all met | CI run of 08b4f6e | met |
| offset sigma against the conventional latch | at most 0.6 (stretch) | 1.17 at tt | CI run of 08b4f6e, schematic | missed |
| retention | at least 100 us (stretch) | 8.5 us at sf 85 C | CI run of 08b4f6e, schematic | missed |

The specification asks for the checkerboard, bitline_signal and wl_split on the extracted column.
The configuration keeps the schematic column with the drawn wiring as capacitors, because the
whole configuration with the extracted column in all 16 places would not fit CI's 240
CPU-minutes: with the present drawing extracted, a checkerboard run took 596 to 656 s of CPU at
sf and fs against 339 s on the schematic at sf, with 0 bits wrong in all four runs, and the
split bench gave 200.2 mV and 1.55 ns at worst over its ten points (`signoff sim`, 2026-12-25,
outside CI). With the present drawing extracted, the offset bench at tt gave 16.7 to 27.3 mV in
4 samples (README, Results).

## Read at the worst corner

![Read waveform](datasheet_read.png)

The plot is the read with the smallest bitline signal in the split bench at sf 85 C, the worst
point of bitline_signal in the CI run of 2e0448e, from `make datasheet`. The top panel holds the
wordline and sae at the array, and the bottom one BLT, BLB, UP1 and DN1 of that column. The sense
lines rest at about 0.7 V, below VDD/2 (0.81 V), and follow BLT down through the first inverter's
gates while the cell shares its charge, so none of the four amplifier devices conducts before
sae. At sae UP1 rises to VDD through the head at once, while DN1 falls through the starved foot,
and the first inverter pulls BLB up against the low BLT before sae2 fires the second.

![Bitline signal at every corner](datasheet_signal.png)

## What 1.8 V changes

The published design is the study of delay failures in the split-driving-line sense amplifier
for DRAM against a conventional sense amplifier (in Korean). Its section II fires UP1 and DN1
500 ps ahead of UP2 and DN2 at 0.9 V, sizes both amplifiers at NMOS:PMOS = 1:2, and notes that
the first inverter decides on BLT's absolute level against its own switching threshold, so the
margins of a stored 0 and a stored 1 balance only where that threshold sits at the precharge
level. At 1.8 V in this kit the devices, the thresholds and the supply range all differ, and we
changed three things.

### Switching thresholds

At 1.62 V VDD/2 sits only 0.15 to 0.3 V above the device thresholds when slow and cold, and the
skew corners move the NMOS and PMOS thresholds in opposite directions. No sizing holds an
unservoed inverter at VDD/2. The first cut's first inverter (L = 1 um, low-threshold PMOS)
switched +8 mV from VDD/2 at tt, -35 mV at sf 85 C and +79 mV at fs -40 C, and its second
inverter 172 mV under VDD/2 at tt (Design review, R10 and R11).

Both inverters are now the same circuit on the same bias. The servo's replica is one inverter as
fired, with its input tied to its output, and a PMOS-pair error amplifier moves nbias, the gate of
every foot, until the replica's threshold equals VBLP. With the NMOS at W 1.5 um, nbias ranged
from 0.56 V at sf to 0.98 V at fs 85 C (Design failures, Servo out of range at fs). The columns'
inverters switch within these figures of VDD/2 on the servo's bias:

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| first inverter's threshold against VDD/2 | +0.64 mV | +0.55 mV | +0.75 mV | +0.45 mV | +1.50 mV |
| second inverter's threshold against VDD/2 | +0.64 mV | +0.55 mV | +0.75 mV | +0.45 mV | +1.50 mV |

These are nominal devices, each inverter with its input tied to its output on the servo's bias,
from the block runs of the model bench (`signoff sim signoff/sukdrive.toml model`, schematic,
2026-12-24, commit b3a260c; the eq driver has since changed, and neither figure passes through it). Mismatch moves each inverter on its own. The offset bench
holds two more amplifiers on the same bias with their inputs tied to their outputs, and over the
40 samples of `make datasheet` at tt their thresholds against VDD/2 had a sigma of 17.3 mV (first
inverter) and 18.8 mV (second), and the replica's 6.2 mV. The offset's own sigma (11.45 mV,
below) is smaller than either threshold's.

### Lead

The lead is bounded from both sides. It must be long enough for the first inverter, starved at
its foot, to move BLB clearly, and it must end before BLB has moved one threshold away from BLT at
ff and sf, where that inverter is fastest. The lead delay is a current-starved inverter chain
whose bias stays on between accesses, since a bias started at each access made the first cut's
lead grow from 1.5 ns back to back to 3.4 ns from cold at fs -40 C (Design review, R20).

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| lead, sae to sae2 at the column | 1.19 ns | 1.52 ns | 1.02 ns | 1.26 ns | 1.62 ns |
| first inverter's gain over the lead | 1.07 | 1.14 | 1.23 | 0.68 | 2.88 |

Both rows are from the same model bench runs. The lead is taken between the line driver's sae
and sae2 outputs with one amplifier and 15 as loads, and the gain is the first inverter's
transconductance times the lead over BLB's capacitance. No bench measures the upper bound
directly. The offset bench's 40 samples at ff and sf all resolved with this lead in the CI run of
5476d4c.

The lead is two to three times the published 500 ps. Each first inverter runs on a foot that the
servo starves to hold its threshold, so it moves BLB slowly. At sf the servo starves the foot
hardest (nbias 0.56 V in Design failures, Servo out of range at fs), and the gain over the lead
is 0.68 even at 1.26 ns.

### Sizing

| device | published (0.9 V) | here (1.8 V) |
|---|---|---|
| MP1, MP2 | PMOS, twice the NMOS | pfet_01v8_lvt, W 1 um, L 0.5 um |
| MN1, MN2 | NMOS | nfet_01v8_lvt, W 1.5 um, L 0.5 um |
| ratio NMOS:PMOS | 1:2 | 1.5:1 |
| head | not given | pfet_01v8, W 1 um, L 0.15 um, plain switch on sae_b or sae2_b |
| foot | not given | nfet_01v8, W 2 um, L 0.5 um on nbias, under a W 1 um, L 0.15 um fire switch |

The ratio is set by the servo's range and the firing kick, not by equal drive:

- The PMOS side fires through a plain switch and the NMOS side through a starved foot, so the
  NMOS must be the wider device for the replica to reach VDD/2. With a W 1 um NMOS the error
  amplifier ran out of range at fs (Design failures, Servo out of range at fs).
- The sense lines swing from mid-rail to opposite rails at sae, and their kicks through the gates
  into BLT cancel only when the PMOS and NMOS gate areas are close. A W 2, L 1 PMOS with a W 1,
  L 0.5 NMOS lifted BLT by 58 mV before the first inverter had decided (Design failures, Firing
  kick through the inverter gates).
- Low-threshold devices on both sides, at L = 0.5 um, give the inverters gain at VDD/2 when slow
  and cold. The attempts with other widths and lengths are in Design failures, Amplifier offset
  over 50 mV.

## Energy by block

`signoff sim signoff/sukdrive.toml energy --corner tt`, schematic with every kit cell extracted,
2026-12-25, one read-restore cycle of the whole circuit on the design as it stands:

| block | rail | energy |
|---|---|---|
| wordline drivers | VPP | 0.566 pJ |
| wordline drivers | VDD | 0.023 pJ |
| sense amplifiers, with the bitlines' restore | VDD | 2.329 pJ |
| line driver, firing lines and eq | VDD | 3.370 pJ |
| servo | VDD | 0.519 pJ |
| control cells in the array | VDD | 0.263 pJ |
| VBLP buffer and VSL | VDD | 0.232 pJ |
| lead delay | VDD | 0.209 pJ |
| column I/O | VDD | 0.026 pJ |
| precharge | VDD | 0 (it draws from VBLP) |
| row_pj, VDD and VPP | | 7.535 pJ |
| logic_pj, sequencer and clock | VDDL | 14.41 pJ |

The row energy misses 4 pJ. The bitlines set a floor of about 1.82 pJ, since every access lifts
one line of each pair from VDD/2 to VDD and equalising returns that charge to neither rail (Design
failures, Row energy over 4 pJ). The line driver's cells, now extracted, take the firing lines and
eq from 3.26 pJ to 3.37 pJ. The sequencer draws 14.41 pJ from VDDL, against 10.91 pJ for the
sequencer before its registered READY and gate terms, both with the cells extracted (Design
failures, Sequencer timing with the cells' own parasitics).

## Offset

The offset is the input at which the amplifier resolves either way after a full access, found by
bisection to 1 mV, and taken as the larger of BLT - BLB and BLT - VDD/2 at that boundary. It so
holds the first inverter's threshold against VDD/2. The offset bench fires the amplifier as in
operation, and the conventional bench fires the same devices as a conventional latch (all four
lines at once). Both draw a fresh mismatch sample for every run with fixed seeds.

![Offset histogram](datasheet_offset.png)

| corner | bench | samples with a figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | run |
|---|---|---|---|---|---|---|---|
| tt | offset | 40 of 40 | 6.56 mV | 13.06 mV | -32.63 mV | 45.75 mV | `make datasheet`, 2026-12-25 |
| tt | conventional | 40 of 40 | 17.04 mV | 11.28 mV | -16.81 mV | 50.89 mV | `make datasheet`, 2026-12-25 |
| tt | offset | 40 of 40 | 7.08 mV | 13.57 mV | -33.63 mV | 47.78 mV | CI run of 08b4f6e |
| ss | offset | 35 of 40 | 7.26 mV | 12.86 mV | -31.32 mV | 45.85 mV | CI run of 08b4f6e |
| ff | offset | 40 of 40 | 4.14 mV | 15.33 mV | -41.86 mV | 50.14 mV | CI run of 08b4f6e |
| sf | offset | 39 of 40 | 6.09 mV | 14.16 mV | -36.38 mV | 48.56 mV | CI run of 08b4f6e |
| fs | offset | 40 of 40 | 9.01 mV | 10.36 mV | -22.06 mV | 40.09 mV | CI run of 08b4f6e |
| tt | conventional | 40 of 40 | 21.16 mV | 11.58 mV | -13.57 mV | 55.89 mV | CI run of 08b4f6e |

Every run is on the schematic, and sigma is taken over the samples with n - 1. The CI run's
figures are computed from its post logs, one sample a run. The `make datasheet` rows are from
an earlier design, before the kit cells were extracted and before the search bisected in
windows.

The specification's row holds mean plus and minus three sigma within 50 mV. In the CI run of
08b4f6e it is missed at ff (50.14 mV) over the runs that gave a figure, and met at the other
corners; 5 runs at ss and 1 at sf had a trial that did not split by VDD/6 by T5, so the row has
no figure. With the line driver's kit cells extracted, mean plus three sigma at ff rose from
48.39 mV (CI run of 37784a4). The split-driving-line amplifier's sigma is 1.17 times the
conventional latch's at tt (13.57 against 11.58 mV), against the stretch aim of at most 0.6.
Unlike the published design, each first inverter here is starved and servoed, so the replica's
own mismatch (its error amplifier alone has 5.7 mV of sigma) adds to every column's. Nine
attempts are recorded in Design failures, Amplifier offset over 50 mV.

## Retention

A stored 0 leaks through its access device with the wordline at 0 V, and the wordline's fall and
the column select kick the store a little below VSS. Retention is the store capacitance times the
droop a read still tolerates, over that leakage.

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt, stored 0 leakage | 0.056 pA | 3.27 pA | 54.0 pA |
| tt, retention | 5852 us | 2335 us | 141.5 us |
| sf, stored 0 leakage | 0.50 pA | 34.6 pA | 391 pA |
| sf, retention | none (signal under 150 mV) | 58.7 us | 7.07 us |

The runs are `signoff sim signoff/sukdrive.toml retention --corner sf,tt --at temp=-40,27,85`
(schematic, 2026-12-24, the design as it stands), with the corners' supplies. The stored 1
leaks 1.6 to 1.9 pA at every point, which is ngspice's gmin of 1 pS across the store. The
stored 0 sets every figure above but tt -40 C, where that floor sets it, so the figure there is a
bound set by the simulator. At sf -40 C, with the buf_8 that then drove eq, the stored 0's signal was already 122.9 mV,
under the 150 mV the measurement counts down to, and the bench printed a negative retention
(-5685 us). The measurement now takes such a read as tolerating no droop and prints zero. The 85 C figures at the other corners are in the
results table.

The stored 0's leakage rises 11 to 17 times from 27 C to 85 C, and at sf 85 C retention is
7.07 us against the stretch aim of 100 us (7.71 us in the CI run of 5476d4c). A negative
wordline low level is the lever, since -0.2 V gave about 157 us in a block bench of the first
cut.

## Drawn column

![Drawn column](column.png)

The column is 14.41 um by 139.6 um, with the 16 bitcells at the top and the precharge, the sense
amplifier and the column I/O below them. It passes DRC and LVS (`signoff run signoff/column.toml`).

## Making the plots

`make datasheet` runs the split bench at every corner and both temperatures (10 runs) and 40
samples each of the offset and conventional benches at tt (80 runs), two ngspice processes at a
time, into `build/datasheet`, and `scripts/datasheet_plots.py` then draws the three PNGs above.
The target installs matplotlib when it is missing. A run of 2026-12-24 from 23:21 took
13 min 33 s of wall time and 1611 s of CPU (1578 s user and 33 s system, `/usr/bin/time -v` on
the make target), 26.9 CPU-minutes. The plots above are from the run of 2026-12-24, 23:59, to
2026-12-25, 00:14, on the design as it stands.

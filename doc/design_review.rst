Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it.
They worked concrete cases through the plan by hand and simulated nothing. A second
review of the plan added S1 and S2, and the review of the first cut added R10 to R28. The table keeps each failing case, its fix and the
test or run that covers it now. Where the run does not exist yet, the entry says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - The sequencer's clock alone exceeds the 4 pJ row energy: 21 to 43 flops at
       46 fJ a clock over 8 clocks.
     - serious
     - The sequencer and its clock run from VDDL and are reported apart. Only the
       Gray phase counter, the reset synchroniser, READY and the gate terms see every
       clock, and the three banks are gated by sky130_fd_sc_hd__dlclkp cells.
     - energy bench at tt prints row_pj (VDD and VPP) and logic_pj (VDDL)
   * - R2
     - sf and fs are fast N with slow P and the reverse, for the 5 V devices too, so
       headroom was checked at the wrong corner.
     - serious
     - sf is hot with low passives, fs cold with high passives. Bitcell and level
       shifter are sized at fs cold.
     - the locked corners; split and cycle benches at fs and -40 C in signoff run
   * - R3
     - A 1 written at fs and -40 C stops near 1.46 V, outside a 5% restore criterion.
     - serious
     - The cycle figure does not hold the restored level. The split bench reads a
       cell after a write and after a restore at every corner and both temperatures.
     - split bench, signal_mv, every corner at -40 C and 85 C
   * - R4
     - The first inverter decides against VDD/2 alone, and the skew corners move its
       threshold by 70 to 77 mV.
     - serious
     - A servo holds the inverters' threshold at VBLP through the feet (MP1 and MN1 at
       L = 0.5 um). The threshold is printed at each corner and held inside the offset figure.
     - offset bench, 40 samples at all five corners, prints offset_mv,
       threshold_first_mv and threshold_second_mv
   * - R5
     - Phase budgets left out clock-to-output and the eq buffer, so equalising ends
       after 20 ns at ss.
     - serious
     - Writes raise csel at T2 and reads at T3, WL falls at T5 and eq rises on the
       falling edge in T5. The array holds eq until both sae2 lines have released
       UP2/DN2 (Design failures, VBLP drained at equalise).
     - cycle bench at every corner, -40 C and 85 C, and the flow bench's setup and hold
       slack at the slow, cold and fast Liberty corners with a 5% derate
   * - R6
     - During the lead the unfired pair conducts and pushes charge into VBLP.
     - serious
     - Each column has its own UP2/DN2 switches, floating from eq low until sae2.
     - rw bench with an all-ones row and a lone 0 among ones; cycle bench's 20 mV
       bound on the precharge level; precharge bench
   * - R7
     - The 256-access checkerboard with the transistor sequencer may take 30 to 50
       minutes a corner.
     - serious
     - Timed at tt: 300 ns of the 5155 ns took 925 s on one thread, about 4.4 hours
       for the whole run by extrapolation. The checkerboard bench runs the synthesised
       sequencer in Icarus through d_cosim, every output buffered by a kit cell.
     - the 300 ns transistor-sequencer run and the d_cosim checkerboard run at tt,
       both in Run times
   * - R8
     - A stored 0 at sf and 85 C leaks through the fast access device, giving 2 to
       10 us of retention against 100 us.
     - minor
     - The access length and the store are the levers. The stretch row is printed.
     - retention bench at 85 C, every corner
   * - R9
     - A level shifter sized at sf has half the current at fs cold and might not flip.
     - minor
     - The shifter NMOS are sized at fs cold with 2x margin over the fast PMOS.
     - split bench at fs and -40 C times the wordline rise
   * - S1
     - The offset bench holds one column, so the DN1 lift caused by sixteen MN1 in a
       row of ones is missing from the offset.
     - serious
     - The offset bench loads UP1/DN1 with the other 15 amplifiers as transistors
       and their bitline loads, runs them with all 1s and all 0s, and reports the
       worse offset.
     - offset bench, offset_ones_mv and offset_zeros_mv
   * - S2
     - VBLP drifts under sustained one-sided data, and no bench shows it.
     - serious
     - Held. A run of back-to-back reads of one value moves the bitlines and VBLP, and
       at first they stood 85 mV above VDD/2. The cause was not the divider but the
       charge that the sense lines held at equalise (Design failures, sense lines
       pulled off mid-rail by the balance devices). The lines are now balanced, and a
       project row, precharge_settled, bounds the level at 20 mV. VBLP now comes from a
       buffer, and the row vblp_level holds it within 10 mV of VDD/2 at every firing and
       cycle end of the precharge bench, so the level that the cycle bench starts from
       after power-up lies within that bound of the settled one.
     - precharge bench (seven back-to-back reads of all 1s and of all 0s, whole
       array) at every corner; cycle bench. Both rows' results are in the README,
       and any corner missed is on the pending list
   * - R10
     - The second inverter (standard PMOS W 2, NMOS W 1, L 0.5) switches 172 mV under VDD/2 and overturned a +113 mV split of the first inverter. This was the stored-1 offset.
     - serious
     - Both inverters are the same circuit, same flavours, on the same servo bias.
     - offset bench at every corner prints threshold_first_mv and threshold_second_mv (two copies on the servo's bias, each its own draw)
   * - R11
     - The first inverter's threshold against VDD/2 is +8 mV at tt, -35 mV at sf 85 C and +79 mV at fs -40 C, and no sizing removes it.
     - serious
     - ip/servo.spice: a replica inverter with input tied to output and a PMOS-pair error amplifier set every foot's bias so that the replica switches at VBLP.
     - loops bench (phase_margin_deg, startup_mv from VSS and from VDD) at every corner, -40 C and 85 C; offset bench replica_mv
   * - R12
     - At eq release both bitlines fall 24 to 34 mV and VBLP sits low, and the offset was read as BLT - VDD/2 only.
     - serious
     - The offset is the larger of BLT - BLB and BLT - VDD/2 at the boundary (measure/offset.py). Low-threshold equaliser with injection cancellers. VBLP is buffered (ip/vblp.spice), and vblp_level holds it within 10 mV of VDD/2 at every firing and cycle end (5.4 mV worst, CI run of 2e0448e).
     - offset bench prints split_*_mv and level_*_mv; precharge bench prints firing_mv and vblp_mv
   * - R13
     - UP1/DN1 and UP2/DN2 rested far off mid-rail, so MP1 and MP2 conducted before firing.
     - serious
     - Per-column sense lines shorted in pairs and linked to VSL, their own mid-rail, while eq is high.
     - offset bench waveform of the sense lines at rest (failure note: sense lines resting on the last data); no bench prints each device's current before sae yet
   * - R14
     - The offset bench fired from the operating point, took the threshold from another instance, passed a dead amplifier and had an extra mux in the lead.
     - serious
     - Trials are consecutive accesses after a full access, through the array's own line driver, lead delay, servo and VBLP; every trial must split by VDD/6 at T5 or the run fails; the search bisects a window about 0 and then one about the first case's boundary, falls back to the full bracket where a window misses, and reads each case's boundary from its last search; the conventional latch has its own deck without a mux.
     - offset and conventional benches; tests/test_measure_offset.py. The planted dead-firing fault (tests/faults/dead_firing.patch) is caught by bitline_signal in the split bench, since the offset bench's rows run 200 samples
   * - R15
     - split.signal_mv was read 127 ps after UP1 moved, and retention's calibration averaged 1 ns past its ramp.
     - serious
     - The firing moment is where the column's own UP1 or DN1 leaves rest; arithmetic in measure/split.py and measure/retention.py.
     - split and retention benches; tests/test_measure_split.py, tests/test_measure_retention.py
   * - R16
     - precharge_settled passed with no working read.
     - serious
     - Every read in the precharge bench must split by 0.9 VDD before WL falls, or the bench fails.
     - precharge bench; tests/test_measure_precharge.py
   * - R17
     - The whole CI run took 55 min.
     - minor
     - Checkerboard in two runs; the offset's trials as consecutive accesses with the 15 neighbours as one scaled copy, bisected in windows, the second 16 mV either side so that it seldom falls back to the full bracket; dummies as one kit device with m = 16. Still open: 405.4 and 287.6 CPU-minutes in the CI runs of 08b4f6e and e2770e2, on the same decks with every kit cell extracted, against 238.7 in that of 37784a4.
     - run-times document, The CI runs of commits bab8c42 and 37784a4
   * - R18
     - The equaliser measured 240 and 169 kOhm at fs and ss -40 C, and pairs stayed 126 to 205 mV apart.
     - serious
     - Low-threshold NMOS equaliser with cancellers, NMOS and PMOS links, about 6 ns of equalise on the new schedule.
     - cycle and precharge benches at every corner, -40 C and 85 C; equalise block bench
   * - R19
     - The schedule left the equaliser under 2 ns.
     - serious
     - sae at T1's falling edge, write at T2, read at T3, WL falls at T5, eq at T5's falling edge (rtl/sequencer.sv, benches/schedule.spice).
     - tests/test_sequencer.py, tests/test_schedule.py; cycle bench prints each phase's margin
   * - R20
     - The lead bias started at every access, so the lead was 1.49 ns back to back and 3.35 ns from cold at fs -40 C.
     - serious
     - The lead bias is always on.
     - lead bench compares a lead after 1 us idle with the back-to-back one
   * - R21
     - UP2 rose to 2.13 V at ff -40 C with VDD at 1.98 V.
     - serious
     - No sense line floats: every line is driven by a head, foot or full-on device, or linked to VSL.
     - the split bench's post at ff, -40 C and 85 C, prints the largest voltage between any two amplifier nodes or a rail (project row thin_oxide_peak, 2.044 V at 85 C against 1.98 V, signoff sim of 2026-12-25, pending)
   * - R22
     - Split and cycle read the same data the cycle before left, so an incomplete equalise added signal.
     - serious
     - The read after a restore and the cycle's read take the opposite data of the access before them in the same columns.
     - split and cycle benches
   * - R23
     - A stored 0 at sf 85 C leaks 449 pA, so retention was 10.9 us.
     - minor
     - The stretch row is printed as it stands; a negative wordline rail comes later.
     - retention bench
   * - R24
     - A servo on the first inverter alone leaves the second with the full skew, and the starved first inverter has little gain at fs cold.
     - serious
     - Both inverters on the same bias; low-threshold inverter devices; only the feet are starved, so the PMOS side keeps its gain.
     - offset bench at fs and sf
   * - R25
     - With the heads starved through the latch a 0 would restore in about 10 ns at fs -40 C.
     - serious
     - NMOS full-on devices beside the feet close a delay cell after sae2; the heads switch at full strength.
     - cycle and split benches at fs -40 C
   * - R26
     - A divider holding VBLP within 10 mV against Q costs 81 fJ a fC, and the 3% bitline match allows 21 fC a cycle.
     - serious
     - Balanced bitlines, sense lines on their own mid-rail. A one-stage follower was tried and not kept; VBLP is now buffered (Design failures, A buffered VBLP), within 5.4 mV of VDD/2 at worst (vblp_level, CI run of 2e0448e).
     - precharge bench (seven one-sided reads); offset bench level_*_mv
   * - R27
     - Energy was rebudgeted from 3.78 pJ, and the replica alone costs about 0.21 pJ.
     - serious
     - The energy bench prints its breakdown by block; heads as plain switches, no PMOS full-on devices.
     - energy bench at tt
   * - R28
     - Offset, conventional and checkerboard alone needed about 425 CPU-minutes.
     - serious
     - See R17; each bench's CPU time is in the run-times document.
     - run-times document
   * - R29
     - With kit cells extracted, READY reached the gate enables after T1 at ss -40 C; rdata's T4-to-T5 path was untimed.
     - serious
     - Registered READY and gate terms; reads select from T3; flow times ss_n40C.
     - rw_slow_cold, read_data_margin, flow bench

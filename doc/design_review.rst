Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it.
They worked concrete cases through the plan by hand and simulated nothing. A second
review of the plan added S1 and S2. The table keeps each failing case, its fix and the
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
       Gray phase counter sees every clock, and the three other banks are gated by
       sky130_fd_sc_hd__dlclkp_1.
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
     - MP1 and MN1 are drawn at L = 1 um. The threshold is printed at each corner and
       held inside the offset figure.
     - offset bench, 40 samples at all five corners, prints offset_mv,
       conv_offset_mv and vth_first_mv
   * - R5
     - Phase budgets left out clock-to-output and the eq buffer, so equalising ends
       after 20 ns at ss.
     - serious
     - Reads raise csel at T4 and writes at T3, WL falls at T6 and eq rises on the
       falling edge in T6. The array holds eq until both sae2 lines have released
       UP2/DN2 (Design failures, VBLP drained at equalise).
     - cycle bench at every corner, -40 C and 85 C. The flow's slack comes with the
       logic flow, which is not built yet.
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
       project row, precharge_settled, bounds the level at 20 mV. The cycle bench
       itself still starts from VDD/2 and not from the settled level.
     - precharge bench (seven back-to-back reads of all 1s and of all 0s, whole
       array) at every corner; cycle bench. Both rows' results are in the README,
       and any corner missed is on the pending list

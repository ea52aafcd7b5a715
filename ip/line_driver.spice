.subckt line_driver eq_in sae_in sae2_in sae2_b_in eq eq_b sae sae_b sae2 sae2_b full vdd vss
* FIRING CONTROLS
* Each drives 16 switch gates and a line across the columns, about 90 fF.
xbuf_sae sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
xinv_sae sae_in vss vss vdd vdd sae_b sky130_fd_sc_hd__inv_4
xbuf_sae2 sae2_in vss vss vdd vdd sae2 sky130_fd_sc_hd__buf_4
xbuf_sae2_b sae2_b_in vss vss vdd vdd sae2_b sky130_fd_sc_hd__buf_4

* RESTORE
* The full-on devices close a delay cell after sae2, once the latch has split. full_b only
* gates eq, so it is a small inverter.
xdelay_full sae2_in vss vss vdd vdd full_d sky130_fd_sc_hd__dlygate4sd3_1
xbuf_full full_d vss vss vdd vdd full sky130_fd_sc_hd__buf_4
xinv_full full_d vss vss vdd vdd full_b sky130_fd_sc_hd__inv_1

* EQUALISE
* eq reaches 16 precharges and 32 sense-line equalisers, about 150 fF of gates and 196 fF of
* wiring, since it climbs to the feet row in two mirrored risers. It waits until the
* second inverters and the full-on devices are released, because a column still pulling a
* sense line to a rail drains VBLP through the equalisers otherwise. On the drawn line an
* and4b_4 alone left VBLP 10.4 mV off VDD/2 at fs, and a buf_8 after it made eq fall so late
* that the cell opened while the equaliser was still on (128.5 mV at sf -40 C). A nand4b_4 into an
* inv_12 gives 5.4 mV and 193.4 mV (precharge and split benches, schematic, 2026-12-24).
xgate_eq full eq_in sae2_b full_b vss vss vdd vdd eq_gate_b sky130_fd_sc_hd__nand4b_4
xdrive_eq eq_gate_b vss vss vdd vdd eq sky130_fd_sc_hd__inv_12
xinv_eq eq vss vss vdd vdd eq_b sky130_fd_sc_hd__inv_4

* wiring of 16 drawn columns, from the column's extraction
cwire_sae sae vss 61f
cwire_sae_b sae_b vss 65f
cwire_sae2 sae2 vss 65f
cwire_sae2_b sae2_b vss 65f
cwire_full full vss 63f
cwire_eq eq vss 196f
cwire_eq_b eq_b vss 64f
.ends line_driver

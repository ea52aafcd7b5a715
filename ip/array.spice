.subckt array wl_sel0 wl_sel1 wl_sel2 wl_sel3 wl_sel4 wl_sel5 wl_sel6 wl_sel7 wl_sel8 wl_sel9 wl_sel10 wl_sel11 wl_sel12 wl_sel13 wl_sel14 wl_sel15 eq sae csel0 csel1 csel2 csel3 wen wdata0 wdata1 wdata2 wdata3 dl0 dl1 dl2 dl3 vdd vpp vss
* WORDLINES
xwl0 wl_sel0 wl0 vdd vpp vss wl_driver
xwl1 wl_sel1 wl1 vdd vpp vss wl_driver
xwl2 wl_sel2 wl2 vdd vpp vss wl_driver
xwl3 wl_sel3 wl3 vdd vpp vss wl_driver
xwl4 wl_sel4 wl4 vdd vpp vss wl_driver
xwl5 wl_sel5 wl5 vdd vpp vss wl_driver
xwl6 wl_sel6 wl6 vdd vpp vss wl_driver
xwl7 wl_sel7 wl7 vdd vpp vss wl_driver
xwl8 wl_sel8 wl8 vdd vpp vss wl_driver
xwl9 wl_sel9 wl9 vdd vpp vss wl_driver
xwl10 wl_sel10 wl10 vdd vpp vss wl_driver
xwl11 wl_sel11 wl11 vdd vpp vss wl_driver
xwl12 wl_sel12 wl12 vdd vpp vss wl_driver
xwl13 wl_sel13 wl13 vdd vpp vss wl_driver
xwl14 wl_sel14 wl14 vdd vpp vss wl_driver
xwl15 wl_sel15 wl15 vdd vpp vss wl_driver

* CONTROL BUFFERS
xbuf_wen wen vss vss vdd vdd wen_a sky130_fd_sc_hd__buf_4
xbuf_csel0 csel0 vss vss vdd vdd csel0_a sky130_fd_sc_hd__buf_4
xbuf_csel1 csel1 vss vss vdd vdd csel1_a sky130_fd_sc_hd__buf_4
xbuf_csel2 csel2 vss vss vdd vdd csel2_a sky130_fd_sc_hd__buf_4
xbuf_csel3 csel3 vss vss vdd vdd csel3_a sky130_fd_sc_hd__buf_4
xbuf_wdata0 wdata0 vss vss vdd vdd wdata0_a sky130_fd_sc_hd__buf_2
xbuf_wdata1 wdata1 vss vss vdd vdd wdata1_a sky130_fd_sc_hd__buf_2
xbuf_wdata2 wdata2 vss vss vdd vdd wdata2_a sky130_fd_sc_hd__buf_2
xbuf_wdata3 wdata3 vss vss vdd vdd wdata3_a sky130_fd_sc_hd__buf_2

* SHARED BLOCKS
xlines eq sae sae2_raw sae2_b_raw eq_a eq_b sae_a sae_b sae2 sae2_b full vdd vss line_driver
xlead sae_a sae2_raw sae2_b_raw vdd vss lead_delay
xservo nbias nbias vblp vdd vss servo
* VBLP and the sense lines' own mid-rail, so their charge stays off VBLP
xvblp vblp vsl vdd vss vblp

* COLUMNS, bit b of word c in column 4b+c
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel0_a wen_a wdata0_a dl0 vdd vss column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel1_a wen_a wdata0_a dl0 vdd vss column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel2_a wen_a wdata0_a dl0 vdd vss column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel3_a wen_a wdata0_a dl0 vdd vss column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel0_a wen_a wdata1_a dl1 vdd vss column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel1_a wen_a wdata1_a dl1 vdd vss column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel2_a wen_a wdata1_a dl1 vdd vss column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel3_a wen_a wdata1_a dl1 vdd vss column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel0_a wen_a wdata2_a dl2 vdd vss column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel1_a wen_a wdata2_a dl2 vdd vss column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel2_a wen_a wdata2_a dl2 vdd vss column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel3_a wen_a wdata2_a dl2 vdd vss column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel0_a wen_a wdata3_a dl3 vdd vss column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel1_a wen_a wdata3_a dl3 vdd vss column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel2_a wen_a wdata3_a dl3 vdd vss column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq_a eq_b sae_a sae_b sae2 sae2_b full nbias vblp vsl csel3_a wen_a wdata3_a dl3 vdd vss column

* BITLINE WIRING
* The drawn column's bitline wiring, from signoff extract on the column with met4 bitline risers:
* each bitline's capacitance to every net but the other bitline (VSS 23.5 and 25.8 fF, the rest to
* lines that are quiet while charge is shared), and the pair's coupling. The column's schematic
* carries no wire load, so that it matches its layout in LVS.
cwire_t0 xcol0.blt vss 35.8f
cwire_b0 xcol0.blb vss 35.6f
cwire_pair0 xcol0.blt xcol0.blb 4.1f
cwire_t1 xcol1.blt vss 35.8f
cwire_b1 xcol1.blb vss 35.6f
cwire_pair1 xcol1.blt xcol1.blb 4.1f
cwire_t2 xcol2.blt vss 35.8f
cwire_b2 xcol2.blb vss 35.6f
cwire_pair2 xcol2.blt xcol2.blb 4.1f
cwire_t3 xcol3.blt vss 35.8f
cwire_b3 xcol3.blb vss 35.6f
cwire_pair3 xcol3.blt xcol3.blb 4.1f
cwire_t4 xcol4.blt vss 35.8f
cwire_b4 xcol4.blb vss 35.6f
cwire_pair4 xcol4.blt xcol4.blb 4.1f
cwire_t5 xcol5.blt vss 35.8f
cwire_b5 xcol5.blb vss 35.6f
cwire_pair5 xcol5.blt xcol5.blb 4.1f
cwire_t6 xcol6.blt vss 35.8f
cwire_b6 xcol6.blb vss 35.6f
cwire_pair6 xcol6.blt xcol6.blb 4.1f
cwire_t7 xcol7.blt vss 35.8f
cwire_b7 xcol7.blb vss 35.6f
cwire_pair7 xcol7.blt xcol7.blb 4.1f
cwire_t8 xcol8.blt vss 35.8f
cwire_b8 xcol8.blb vss 35.6f
cwire_pair8 xcol8.blt xcol8.blb 4.1f
cwire_t9 xcol9.blt vss 35.8f
cwire_b9 xcol9.blb vss 35.6f
cwire_pair9 xcol9.blt xcol9.blb 4.1f
cwire_t10 xcol10.blt vss 35.8f
cwire_b10 xcol10.blb vss 35.6f
cwire_pair10 xcol10.blt xcol10.blb 4.1f
cwire_t11 xcol11.blt vss 35.8f
cwire_b11 xcol11.blb vss 35.6f
cwire_pair11 xcol11.blt xcol11.blb 4.1f
cwire_t12 xcol12.blt vss 35.8f
cwire_b12 xcol12.blb vss 35.6f
cwire_pair12 xcol12.blt xcol12.blb 4.1f
cwire_t13 xcol13.blt vss 35.8f
cwire_b13 xcol13.blb vss 35.6f
cwire_pair13 xcol13.blt xcol13.blb 4.1f
cwire_t14 xcol14.blt vss 35.8f
cwire_b14 xcol14.blb vss 35.6f
cwire_pair14 xcol14.blt xcol14.blb 4.1f
cwire_t15 xcol15.blt vss 35.8f
cwire_b15 xcol15.blb vss 35.6f
cwire_pair15 xcol15.blt xcol15.blb 4.1f

* estimated wire loads, control lines across 16 columns and data lines across 4
cwire_wen_a wen_a vss 30f
cwire_csel0_a csel0_a vss 30f
cwire_csel1_a csel1_a vss 30f
cwire_csel2_a csel2_a vss 30f
cwire_csel3_a csel3_a vss 30f
cwire_wdata0_a wdata0_a vss 10f
cwire_wdata1_a wdata1_a vss 10f
cwire_wdata2_a wdata2_a vss 10f
cwire_wdata3_a wdata3_a vss 10f
cwire_dl0 dl0 vss 10f
cwire_dl1 dl1 vss 10f
cwire_dl2 dl2 vss 10f
cwire_dl3 dl3 vss 10f
.ends array

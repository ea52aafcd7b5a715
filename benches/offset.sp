offset: sense amplifier input offset, split-driving-line and conventional firing
.include $ROOT/ip/column.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* CONTROLS
.param t0=1n edge=0.1n tinject={t0+1n} tsae={t0+5n}
.param signal=0 data=0.3 conv=0
veq eq_ideal 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0)
vsae sae_ideal 0 pwl(0 0 {tsae} 0 {tsae+edge} {vdd})
xsource_eq eq_ideal 0 0 vddl vddl eq sky130_fd_sc_hd__buf_2
xsource_sae sae_ideal 0 0 vddl vddl sae sky130_fd_sc_hd__buf_2

* conventional firing
* These sources run early by the extra delay of the mux path at tt, so that UP2 and DN2
* switch within 20 ps of UP1 and DN1.
.param advance_dn=0.095n advance_up=0.3n
vconv conv 0 {conv*vdd}
vconv_sae conv_sae_ideal 0 pwl(0 0 {tsae-advance_dn} 0 {tsae-advance_dn+edge} {vdd})
vconv_sae_b conv_sae_b_ideal 0 pwl(0 {vdd} {tsae-advance_up} {vdd} {tsae-advance_up+edge} 0)
xsource_conv_sae conv_sae_ideal 0 0 vddl vddl conv_sae sky130_fd_sc_hd__buf_2
xsource_conv_sae_b conv_sae_b_ideal 0 0 vddl vddl conv_sae_b sky130_fd_sc_hd__buf_2

* SIGNAL INJECTION
* Steps are scaled by the coupling ratios at tt, so that signal and data read about as
* bitline volts. The figures use the BLT measured at firing, not these.
.param signal_gain=5.25 data_gain=5
vsignal signal_step 0 pwl(0 0 {tinject} 0 {tinject+edge} {signal*signal_gain})
vdata data_step 0 pwl(0 0 {tinject} 0 {tinject+edge} {data*data_gain})
vhold hold 0 0

* CONTROL BUFFERS
xgate_eq sae2 eq sae2_b 0 0 vdd vdd eq_a sky130_fd_sc_hd__and3b_4
xinv_eq eq_a 0 0 vdd vdd eq_b sky130_fd_sc_hd__inv_4
xbuf_sae sae 0 0 vdd vdd sae_a sky130_fd_sc_hd__buf_4
xinv_sae sae 0 0 vdd vdd sae_b sky130_fd_sc_hd__inv_4
xmux_sae2 lead_sae2 conv_sae conv 0 0 vdd vdd sae2_raw sky130_fd_sc_hd__mux2_1
xmux_sae2_b lead_sae2_b conv_sae_b conv 0 0 vdd vdd sae2_b_raw sky130_fd_sc_hd__mux2_1
xbuf_sae2 sae2_raw 0 0 vdd vdd sae2 sky130_fd_sc_hd__buf_4
xbuf_sae2_b sae2_b_raw 0 0 vdd vdd sae2_b sky130_fd_sc_hd__buf_4
cwire_eq_a eq_a 0 30f
cwire_eq_b eq_b 0 30f
cwire_sae2 sae2 0 30f
cwire_sae2_b sae2_b 0 30f

* SHARED BLOCKS
xlines up1 dn1 sae_a sae_b eq_a eq_b vblp vdd 0 line_driver
xlead sae_a lead_sae2 lead_sae2_b vdd 0 lead_delay
xvblp vblp vdd 0 vblp

* TARGET COLUMN
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eq_a eq_b up1 dn1 sae2 sae2_b vblp 0 0 0 dl vdd 0 column
xload dl 0 0 vddl vddl dl_out sky130_fd_sc_hd__buf_2

* The column has no bitline ports, so these reach its bitlines by hierarchical name
xcouple_t signal_step xcol.blt sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcouple_b hold xcol.blb sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* BLT - BLB for the stop conditions
esplit split 0 xcol.blt xcol.blb 1

* OTHER AMPLIFIERS ON UP1 AND DN1
.subckt neighbour data hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd vss
xprecharge blt blb eq_a eq_b vblp vdd vss precharge
xamp blt blb up1 dn1 sae2 sae2_b eq_a eq_b vblp vdd vss sense_amp
* rest of a column's bitline, about 30 fF
xload_t blt vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xload_b blb vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcouple_t data blt sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcouple_b hold blb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends neighbour

xother1 data_step hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd 0 neighbour
xother2 data_step hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd 0 neighbour
xother3 data_step hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd 0 neighbour
xother4 data_step hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd 0 neighbour
xother5 data_step hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd 0 neighbour
xother6 data_step hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd 0 neighbour
xother7 data_step hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd 0 neighbour
xother8 data_step hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd 0 neighbour
xother9 data_step hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd 0 neighbour
xother10 data_step hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd 0 neighbour
xother11 data_step hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd 0 neighbour
xother12 data_step hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd 0 neighbour
xother13 data_step hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd 0 neighbour
xother14 data_step hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd 0 neighbour
xother15 data_step hold eq_a eq_b up1 dn1 sae2 sae2_b vblp vdd 0 neighbour

* FIRST INVERTER ALONE
* BLT tied to BLB: the first inverter biases itself at its switching threshold, and the
* second inverter is switched off.
xfirst first first vdd 0 0 vdd 0 vdd vblp vdd 0 sense_amp

.save v(vdd) v(sae) v(xcol.blt) v(xcol.blb) v(split) v(first)
.control
* Vectors made after an analysis belong to its plot and are lost at the next reset,
* so every vector the loops keep is made here, before the first analysis.
let half = @vdd[dc]/2
let margin = @vdd[dc]/6
let margin_low = -margin
let vth_first = 0
let offsets = vector(3)
let case = 0
let low = 0
let high = 0
let low_blt = 0
let high_blt = 0
let low_first = 0
let trial = 0
let step = 0
let last = 0
let resolved_high = 0
let blt_signal = 0
let blb_shift = 0

* FIRST INVERTER THRESHOLD
op
let vth_first = 1000*(v(first) - half)

* BISECTIONS
* ngspice takes > and < in a control line as redirection, so comparisons use gt and lt.
foreach run 0 1 2
  let case = $run
  if case = 0
    alterparam data = 0.3
    alterparam conv = 0
  end
  if case = 1
    alterparam data = -0.3
  end

  * conventional, with the others' data that gave the larger offset
  if case = 2
    if abs(offsets[0]) ge abs(offsets[1])
      alterparam data = 0.3
    else
      alterparam data = -0.3
    end
    alterparam conv = 1
  end

  * the conventional latch carries the second inverter's larger devices and at ff its
  * offset passes 256 mV, so its bracket is twice as wide; 1 mV is still reached in 12 steps
  let low = -0.256
  let high = 0.256
  if case = 2
    let low = -0.512
    let high = 0.512
  end
  let low_blt = low
  let high_blt = high
  let step = 0
  while high_blt - low_blt gt 0.001
    if step = 0
      let trial = low
    else
      if step = 1
        let trial = high
      else
        let trial = (low + high)/2
      end
    end

    * firing
    * Near balance the latch takes tens of ns to resolve at fs. A run stops once BLT - BLB
    * passes VDD/6, looked for from 2 ns after sae on, or at 18 ns after sae, and the sign
    * decides; at fs the boundary moves by under 1 mV between a decision at 20 ns and at 60 ns.
    alterparam signal = $&trial
    reset
    stop when time gt 8n when v(split) gt $&margin
    stop when time gt 8n when v(split) lt $&margin_low
    tran 50p 24n
    delete all

    * BLT and BLB are read where sae crosses VDD/2, before any line moves
    meas tran fire_time when v(sae)=$&half rise=1
    meas tran blt_at_fire find v(xcol.blt) at=$&fire_time
    meas tran blb_at_fire find v(xcol.blb) at=$&fire_time
    let last = length(time) - 1
    let resolved_high = v(split)[last] gt 0
    let blt_signal = blt_at_fire - half
    if case = 0
      let blb_shift = blb_at_fire - half
    end

    * bracket check
    if step = 0
      if resolved_high
        echo "Error: the lower end of the bracket resolves high in case $run"
        quit 1
      end
      let low_first = blt_signal
    end
    if step = 1
      if resolved_high = 0
        echo "Error: the upper end of the bracket resolves low in case $run"
        quit 1
      end
      let low_blt = low_first
      let high_blt = blt_signal
    end

    * halving
    if step gt 1
      if resolved_high
        let high = trial
        let high_blt = blt_signal
      else
        let low = trial
        let low_blt = blt_signal
      end
    end
    let step = step + 1
    if step gt 14
      echo "Error: the bisection did not reach 1 mV in case $run"
      quit 1
    end
  end
  let offsets[case] = 500*(low_blt + high_blt)
end

* FIGURES
let offset = offsets[0]
if abs(offsets[1]) gt abs(offsets[0])
  let offset = offsets[1]
end
let offset_ones = offsets[0]
let offset_zeros = offsets[1]
let conv_offset = offsets[2]
let blb_fire = 1000*blb_shift
echo "offset_mv = $&offset"
echo "offset_ones_mv = $&offset_ones"
echo "offset_zeros_mv = $&offset_zeros"
echo "conv_offset_mv = $&conv_offset"
echo "vth_first_mv = $&vth_first"
echo "blb_fire_mv = $&blb_fire"
.endc
.end

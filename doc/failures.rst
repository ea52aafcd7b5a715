Design failures
===============

Each entry is a failure met while bringing up the first cut, with its cause and the fix
that is now in the design.

VBLP drained at equalise
------------------------

After a read, the bitlines equalised 60 to 130 mV below VDD/2 and VBLP sank further with
every access of a row of ones. The cause was overlap at the end of the cycle. eq rose
while the buffered sae2 still held DN2 low, so in every column the VBLP link, BLT and MN2
made a path from VBLP to VSS. The array now gates eq with both buffered sae2 lines
(sky130_fd_sc_hd__and3b_4), so the equalisers turn on only once UP2/DN2 are released.

Sense lines stuck near 1.4 V
----------------------------

The first cut equalised UP1/DN1 and UP2/DN2 with one NMOS each and linked them to VBLP.
An NMOS with its gate at VDD cannot pull UP from VDD to mid-rail, so the pair took over
10 ns to meet, and the links dumped the DN side's charge into VBLP before the UP side's
arrived. The equalisers are now transmission gates (eq and eq_b), and the lines have no
link to VBLP. A floating pair settles inside one threshold of VBLP, where MP1, MN1, MP2
and MN2 are all off.

Bitlines unequal by the first inverter's gates
----------------------------------------------

MP1 and MN1 are drawn at L = 1 um, so their gates put about 15 fF on BLT and nothing on
BLB. A stored 0 then equalised about 60 mV below VDD/2 and a stored 1 above it. The same
gate area was first copied onto BLB by two devices whose source is tied to their drain
(xbal_p on UP1, xbal_n on DN1), which never conduct. That copy went too far (next entry);
half of the PMOS copy is what stays.

Sense lines pulled off mid-rail by the balance devices
------------------------------------------------------

After seven reads of all 0s the bitlines and VBLP stood 85 mV above VDD/2 at tt, and after
reads of all 1s 21 mV below (precharge bench, schematic). A run of the same deck that also
saved the sense lines showed UP1 and DN1 equalising
to 1.5 V after reads of all 1s and to 0.88 V after all 0s, and UP2 and DN2 to 1.44 V and
0.62 V. The balance devices' channels are part of the line capacitance only when BLB holds
them on, so in a row of 1s sixteen of them hung about 136 fF (an estimate) on UP1 alone, and whatever
the lines held above or below mid-rail went through MP1 or MN1 into the bitlines at
equalise. With the bitlines at 1.6 pF against a 0.8 pF decoupler, the bitlines set VBLP,
not the divider: a divider four times stronger moved the figure only from 85 to 72 mV and
raised the row energy to 4.25 pJ. The same surplus came from UP2, whose PMOS junctions are
about twice those on DN2. The fix keeps only half of the PMOS copy (xbal_p, W = 0.5 um)
and puts a 5 fF gate capacitance on DN2 (xcap_dn2). Attempts, all at tt on the schematic,
worst of all 1s and all 0s: both copies 85 mV; none 48 mV; PMOS copy only 47 mV; NMOS copy
only 60 mV; no UP2/DN2 equaliser 37 mV; none with the DN2 capacitance 31 mV, 25 mV with a
larger one, 30 mV with a DN1 capacitance as well; half the PMOS copy with the DN2
capacitance 14 mV, now in the design. The half copy costs offset: the nominal tt offset of
a stored 1 is 72 mV with it and 59 mV without.

Spurious DVALID after power-up
------------------------------

The first rw run at tt read nine words where eight were written. The phase counter has
no reset, so at power-up it can sit inside an access, and that access runs to its end as
any access in flight does. Its DVALID came out just after reset. DVALID is now held low
until the reset synchroniser has released, and the benches hold RST_N low for 10 clocks,
which covers the longest access left running at power-up.

Write stack tail on one bitline
-------------------------------

Seven back-to-back reads of all 1s left the bitlines 129 mV under VDD/2 at tt, and the level
moved by over 100 mV with the value on WDATA although no write was taking place (precharge
bench and an earlier array deck, tt, schematic). The write stack shared one tail node between its two data devices, so whichever
data device was on hung the floating tail, about 10 fF of junction and channel, on BLT or
BLB. A bitline of about 50 fF moves by roughly 10 mV for each femtofarad of imbalance at
equalise. Each side now has its own stack with the select device next to the bitline, so
a column that is not being written shows BLT and BLB the same junction whatever the data.

Read-restore cycle over 20 ns at the slow and cold corners
----------------------------------------------------------

Still open. In the full signoff run of 2026-12-23 on the schematic (every corner
at -40 C and 85 C), the cycle bench meets 20 ns at tt (18.9 ns), at ff and at sf 85 C, but
takes 21.9 ns at fs 85 C, 20.9 ns at sf -40 C and 20.7 ns at ss 85 C, and at ss -40 C and
fs -40 C the bitlines stay 15 to 33 mV under VDD/2 to the end of the run. The time goes in
the equalise after the restore: eq waits for both sae2 lines to release UP2/DN2 (VBLP
drained at equalise, above), and from there the bitlines have to come within 20 mV of VDD/2
and 10 mV of each other. Attempts so far, on the schematic, each in a block or array bench
at tt unless a corner is named:

1. A push-pull VBLP generator in place of the divider: level error +7.6 mV at tt, +25.7 mV
   at sf and -14.5 mV at fs, a 67 mV dip under a 60 fC step that was still 36 mV after
   20 ns, at 2.6 uA. Rejected.
2. Links from UP1/DN1 to VBLP: the bitlines ended +57 mV and -55 mV from VDD/2. Rejected.
3. The balance devices tied to the rails instead of the sense lines: -35 mV and -2 mV,
   with the write-stack tail (above) still in place. Rejected.
4. The sense lines balanced (previous entry), which brought the settled precharge level
   within 18 mV at every corner; the cycle misses above are with it in place.

The remaining levers are a wider equaliser, an earlier eq through a shorter sae2 release,
and starting the equalise of UP2/DN2 before the bitlines'.

Second inverter switching 172 mV under VDD/2
--------------------------------------------

The first cut's stored-1 offset (72 mV at tt) was read as an effect of the firing itself.
It came from the second inverter (standard PMOS W 2, NMOS W 1, L 0.5), which switches at
0.728 V at tt. In the offset bench a split of +113 mV built by the first inverter during the
lead (BLT 0.946 V, BLB 0.833 V) was overturned to a 0 when the latch fired. Both inverters
are now the same circuit with the same device flavours on the same servo bias, so their
thresholds track.

Sense lines resting on the last data
------------------------------------

With each pair of sense lines only shorted to itself while eq is high, the pair came to rest
at 0.63 V after a 1 and 1.24 V after a 0, because MP1, MN1, MP2 and MN2 join the lines to
the bitlines until the bitlines are near mid-rail. The offset then moved by 9 mV from one
access to the next, so the bisection's two boundary trials disagreed (offset bench, tt,
schematic). Each pair is now also linked to VSL, a divider of its own, so every access
starts from the same level and the lines' charge stays off VBLP.

Offset steps cleared into VBLP
------------------------------

The first offset bench cleared its injection steps after eq had risen again, so each step's
charge went through the equalisers into VBLP. With the 15 neighbours at all 1s VBLP sank to
0.864 V and at all 0s it rose to 0.944 V, and the ones and zeros cases disagreed by 25 mV
(offset bench, tt, schematic). The steps are now cleared at 12.8 ns, while the latches still
hold the bitlines.

Firing kick through the inverter gates
--------------------------------------

With the PMOS at W 2, L 1 and the NMOS at W 1, L 0.5, UP1 rising from rest to VDD at sae
lifted BLT by 58 mV through MP1's gate before the first inverter had decided, and the
offset sat near +44 mV in every sample (offset bench, tt, schematic, waveform of one
sample). The lines' swings from mid-rail only cancel when the PMOS and NMOS gate areas are
close, so the inverters are now W 1, L 0.5 PMOS and W 1.5, L 0.5 NMOS.

Foot order and VSL
------------------

With the foot next to the sense line and the switch next to VSS, the node between them
rested at 0.26 V and was recharged from DN through the link at every access, about 20 fC
over the macro, and VSL sank from 0.89 V to 0.53 V. At rest DN then sat at 0.42 V, where
MN1 conducts (offset bench, tt, schematic, waveform). The switch is now next to the line
and the foot next to VSS.

Servo out of range at fs
------------------------

At fs the slow NMOS side cannot carry what the fast PMOS carries at VDD/2, and the error
amplifier's output ran out of range (loop gain 0.17 at 1 Hz at fs 85 C, loops bench,
schematic), first with W 0.42 feet, then with W 2, L 0.5 low-threshold feet and W 1 NMOS.
The NMOS is now W 1.5 with W 2, L 0.5 standard feet, which leaves nbias between 0.56 V (sf)
and 0.98 V (fs 85 C).

Row energy 6.15 pJ
------------------

The first servoed amplifier drew 6.15 pJ a cycle at tt (energy bench, schematic), against
3.78 pJ for the first cut. The heads were W 1, L 1 devices whose gates swing on sae_b and
sae2_b in 16 columns (about 136 fF a line), the PMOS full-on devices added two more such
lines, and the W 2, L 1 inverters put about 34 fF of gate on each bitline. With plain-switch
heads, no PMOS full-on devices and L 0.5 inverters the figure is 4.55 pJ (energy bench, tt,
schematic, before the precharge changes were merged).

Row energy over 4 pJ
--------------------

Still open. Each attempt is the energy bench at tt on the schematic (2026-12-24), with the
offset bench's mean magnitude plus three sigma of 4 samples where the change touches the
amplifier or servo. The design before the attempts gave 5.897 pJ and 56.0 mV at tt.

.. list-table::
   :header-rows: 1

   * - attempt
     - energy
     - side effect
     - kept
   * - line drivers of buf_2 size
     - 5.66 pJ against 5.60 pJ before the wiring was redrawn
     - none
     - no, nothing saved
   * - heads, fire switches and kick cancellers at half width, replica to match
     - 5.628 pJ
     - offset 58.0 mV at tt and 64.9 mV at ss
     - no
   * - fire switches alone at half width
     - 5.812 pJ
     - the servo's loop gain fell below 1 at fs 85 C (loops bench), since nbias must rise
     - no
   * - heads and up-line cancellers at half width, with longer feet (W 2, L 0.75 or L 0.9)
     - 5.732 pJ
     - offset 62.9 mV at tt with the old feet; the longer feet won back tt but not ss or fs
     - no
   * - error amplifier's tail at W 0.5
     - 5.865 pJ
     - loop_startup at fs 85 C from 13.68 to 14.03 mV
     - no
   * - scaled replica (half width, or two in series)
     - not run
     - the replica then switches 21 to 62 mV away from the columns' inverters (DC deck)
     - no
   * - rest PMOS removed, so the sense lines rest through NMOS shorts
     - 5.822 pJ
     - offset lower at every corner (52.7 mV at tt)
     - yes

The floor is set by the bitlines. Every access lifts one line of each pair from VDD/2 to VDD,
and equalising returns that charge to neither rail, so 16 columns of 70.3 fF (BLB, from its
charge in the energy bench) take 16 x 70.3 fF x 1.8 V x 0.9 V = 1.82 pJ, and the bench
measures 1.89 pJ. With the wordline from VPP (0.56 pJ) and the static currents of the replica,
the dividers and the lead bias (0.78 pJ), 3.2 pJ is spent before any line switches, which
leaves 0.8 pJ for the firing lines, eq, crowbar and control, which now take 2.4 pJ. The firing
lines and eq carry 49 to 112 fF each, of which 20 to 30 fF is wiring, so the row cannot reach
4 pJ without a smaller bitline or a lower restore level.

Amplifier offset over 50 mV
---------------------------

Still open. Each attempt below is the offset bench on the schematic, mean magnitude plus
three sigma of 12 samples (the row takes 40), with the precharge of the first cut unless
said.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tt
     - ss
     - fs
   * - 1
     - inverters W 2, L 1 both types, W 1, L 1 heads, W 2, L 1 feet
     - 58.6 mV
     -
     -
   * - 2
     - plain-switch heads, NMOS W 1, L 0.5, W 4, L 1 feet next to the line
     - 54.9 mV
     -
     -
   * - 3
     - all inverters W 1, L 0.5, W 2, L 0.5 feet next to VSS
     - 47.5 mV
     -
     - servo out of range
   * - 4
     - PMOS W 0.5, L 1
     - 81.9 mV
     - 144 mV
     - 195 mV, 3 runs outside the bracket
   * - 5
     - NMOS W 2, low-threshold feet
     - 74.6 mV
     - 118 mV
     - 228 mV, 8 runs outside the bracket
   * - 6
     - NMOS W 1.5, standard feet
     - 43.2 mV
     - 76.6 mV
     - 7 of 12 runs outside the bracket
   * - 7
     - attempt 6 with the low-threshold equaliser and cancellers
     - 67.1 mV
     - 51.2 mV
     - 51.6 mV
   * - 8
     - attempt 7 with the PMOS at L 0.75
     - 76.3 mV
     - 68.8 mV
     - 64.1 mV
   * - 9
     - attempt 7, sense lines resting through NMOS shorts alone (4 samples)
     - 52.7 mV
     - 55.4 mV
     - 56.0 mV

Attempt 9 is the design, now with the buffered VBLP. Attempt 7 had a sigma of 10 to 14 mV and a mean of 18 to 25 mV, from a positive
split of 12 to 19 mV and bitlines 10 to 25 mV above VDD/2 at firing. The replica's error
amplifier alone has 5.7 mV of sigma (W 4, L 4 low-threshold pair). The levers left are a
larger replica and pair, and firing the NMOS side ahead of the PMOS side so that the lines' swings cancel in time as well.

Precharge and schedule
----------------------

Each item is from the precharge, equalise or cycle bench on the schematic at the corner named.

- Yosys re-encoded the Gray phase counter one-hot, which put eight flops on the free clock. The
  counter now keeps its encoding (``fsm_encoding = "none"``), and a test checks that exactly
  three flops take the clock.
- NMOS-only links to VBLP pumped it down at every equalise (-37 mV at fs in the array). The
  links are now NMOS and PMOS on each bitline.
- A low-threshold transmission-gate equaliser released a charge that moved with the corner
  (-11.9 mV at ss -40 C, -14.2 mV at sf -40 C). NMOS cancellers took the release charge to under
  0.5 mV, and standard-threshold PMOS balancers stopped the cancellers' drift of VBLP.
- The read switch's drains on BLT alone moved the equalised level by 9.5 mV with the data at
  fs; column_io now carries switched-off copies on BLB.
- A divider with twice the current moved VBLP only from -16 to -15 mV at ss -40 C, since the
  bitlines set VBLP, not the divider.

Drawn column
------------

Each item is from ``signoff run signoff/column.toml`` or ``signoff extract`` on the drawn column.

- The store's met3 island was drawn 0.5 um from the MIM, and DRC flagged capm.2b_a and capm.11.
  The island now keeps 1.34 um from the MIM, which sets the cell's width.
- A 17 um sense-amplifier row with a tap at one end broke Magic's LU.3; every row now has a tap
  at each end.
- BLT and BLB as neighbouring met2 lines coupled by 12.8 fF. A VSS line between them cuts this
  to 2.3 to 3.5 fF.
- The drawn bitlines carry about 50 fF of wiring each, three times the schematic's estimate, so
  the array now carries the extracted wiring, and the bitline signal fell to 138 mV at fs 85 C.

Sense lines kicked past the rails
---------------------------------

The stress bench (split bench at ff, 1.98 V, -40 C, schematic) found UP1 at 2.15 V and DN2 at
-0.10 V, so a rest NMOS with its gate at 0 saw 2.15 V. When the heads and feet switch off at
the end of an access, the line on the side that did not conduct floats until eq closes the
rest gates, and the switch's own gate edge kicks it past the rail. Each line now has a
shorted switch of the other polarity's edge beside it, which takes the charge back.

.. list-table::
   :header-rows: 1

   * - attempt
     - UP1 highest
     - DN lowest
     - largest voltage between two nodes
   * - no canceller
     - 2.147 V
     - -0.103 V
     - 2.222 V
   * - cancellers W 0.5 um
     - 2.022 V
     - -0.065 V
     - 2.045 V
   * - cancellers W 0.7 um, now in the design
     - 2.015 V
     - -0.042 V
     - 2.040 V

What is left comes from the bitlines, which dip to -0.06 V and rise to 2.00 V at the column
select's edges while the starved latch holds them, so the row stays open.

Conventional latch outside the bracket
--------------------------------------

The conventional bench used the amplifier's bisection bracket, and 4 of its 40 latches at tt
resolved the same way over the whole of it, so the goal on the two sigmas had no figure
(signoff run of 2026-12-24, 07:12). It now bisects over twice the bracket in eight steps, which
keeps the 1 mV resolution, and all 12 samples at tt resolved (sigma 15.8 mV, largest offset 48.3 mV, conventional bench,
schematic).

Split bench read before the firing
----------------------------------

The split bench took the sense lines' rest where the wordline reached 90% of VPP. UP1 and DN1
float until sae and follow BLT through the first inverter's gates while the cell shares its
charge, so at fs 85 C UP1 rose 75 mV and the bench saw a firing about 1 ns after T0, 2.8 ns
before sae, with the split half grown. That gave the 138.1 mV of the signoff run of 07:12.
The rest is now taken at the sae edge, and the same run reads 247.1 mV (split bench, fs 85 C,
schematic, old wiring). The retention measurement still takes its rest from the wordline and
has not been checked for the same error.

Bitline wiring carried as its share to VSS
------------------------------------------

The array's wiring capacitors held only each bitline's capacitance to VSS from the extraction
(33 and 35 fF) and left out 9 to 13 fF to quiet nets. They now hold the total to every net
but the other bitline. The bitlines were also redrawn: met4 risers 2.1 um either side of the
column's centre below the array (at 0.7 um they coupled the pair by 6.4 fF), and within the
array at 1.4 um from the centre with only the middle VSS shield. BLT went from 49.6 to 41.7 fF
and BLB from 47.8 to 40.6 fF in all (extraction of the drawn column), and the split bench
gives 230.9 mV at fs 85 C and 232.8 mV at ss 85 C on the schematic with the new wiring.

A buffered VBLP
---------------

VBLP came from a divider, and leakage and the bitlines' net charge pulled it 17 to 29 mV off
VDD/2 in the precharge bench, so loop_startup (13.7 mV at fs 85 C) and precharge_settled
(27.1 mV at fs) missed. With an ideal VDD/2 source in its place the precharge bench settled
within 0.1 mV at sf 85 C, 4.0 mV at fs -40 C and 8.9 mV at ss 85 C. VBLP is now buffered:
a high-poly VDD/2 reference, a low-threshold PMOS pair with an NMOS mirror, a class-AB output
(driven NMOS sink, mirrored PMOS source) and about 12 pF of decoupling, with the VSL divider in
the same cell. It draws 5.99 uA at tt, against 6.01 uA for the two dividers it replaces.
Each step below is on the schematic.

- A first output stage with a fixed 1.3 uA source left 37 deg of phase margin and a 146 mV
  start-up error at tt -40 C (loops bench), because the amplifier's output pole (1.37 MOhm
  with the sink's gate) sat below the 3 MHz crossover and the source charged 12 pF slowly.
  The sink's copied current is now subtracted from a fixed feed and the rest mirrored up to
  the source.
- The compensation RC to VSS overshot at power-up (1.10 V against 0.81 V at ss -40 C, cell
  alone), because the capacitor sat at VSS through the ramp. It now hangs from the output
  stage's input to VBLP.
- The loops bench printed 430 deg of margin at tt 85 C, because the break left a positive
  local loop through the RC closed. The RC now stays on the sink's side of the break, with
  copies of it on the amplifier's side.
- At cold corners VBLP sagged 13.2 mV at fs -40 C and 10.9 mV at ss -40 C (precharge bench).
  The source's gate ran on 0.1 uA with all of its gain in the PMOS mirror. A larger feed and
  a 1:2 by 1:8 mirror split brought it to 8.3 and 9.3 mV.
- A larger compensation capacitor slowed VBLP's start-up, and the servo followed it (12.6 mV
  at fs -40 C, loops bench). The capacitor is now 26 x 26 um (6.9 mV).
- A one-stage follower was tried first and dropped. Its output resistance (about 40 kOhm at
  2.5 uA) let 0.8 uA of average load move VBLP by 60 mV (block deck, tt).

With the buffer the loops bench gives at least 53.8 deg of margin (ff 85 C) and at most
6.9 mV of start-up error (fs -40 C) over both loops, and the precharge bench at most 7.0 mV on
the bitlines and 8.3 mV on VBLP at the five corners (branch runs of 2026-12-24). The servo's
capacitor fault now fails loop_startup at 7 of 10 points (688.8 mV at sf -40 C).

Firing lines of the drawn column
--------------------------------

With the drawn column extracted in all 16 places of the macro (``signoff sim`` with the
column listed with its layout, 2026-12-24, figures in the run-times document), the row energy
at tt rose from 5.90 to 13.05 pJ, and the firing lines' share from 1.73 to 7.38 pJ. The lines
cross the amplifier side by side, and each column's extraction gives sae 14.9 fF, sae_b
12.2 fF, sae2 13.0 fF, sae2_b 15.6 fF, eq 20.3 fF and eq_b 12.1 fF, of which 3.0 to 5.1 fF
couples each line to its complement. Over 16 columns that is 190 to 320 fF a line, against
the 20 to 30 fF that ip/line_driver.spice carries for wiring. The same run found:

- the cycle bench at ss -40 C read 3 bits wrong, and at tt -40 C trc rose from 16.25 to
  19.25 ns with negative data and close margins (-0.11 and -0.09 ns);
- the offset bench at tt resolved low over its whole bracket. In the first access UP1 had risen
  only 150 mV and DN1 not at all when sae reached 0.3 V (530 mV and 140 mV on the schematic),
  and the drawn DN1 carries 16.6 fF against 12.9 fF on UP1, which the servo's replica does not
  see. This is read from the waves and not yet confirmed by a change;
- precharge_settled rose to 31.6 mV at tt, with VBLP 64.7 mV off VDD/2, and the stress bench
  at ff gave 2.294 V;
- sae and full each couple 1.7 fF onto nbias in every column.

The precharge and the amplifier are now drawn as one block of six rows, in which facing rows
share a gate channel, so each firing and eq line is a single spaced met2 track across the
column with a VDD track between complements and nbias beside a VSS track. Each line now
carries 3.1 to 4.7 fF a column (``signoff extract``), complements couple by 0.4 to 0.8 fF,
nbias takes under 0.1 fF from sae and full, and UP1/DN1 and UP2/DN2 are within 1 fF of each
other. The line drivers' wiring capacitors now hold the drawn lines of 16 columns (50 to
75 fF). Attempts on the way:

- Sharing the source-drain channels as well shorted stubs of facing rows (LVS: 56 nets against
  62), so only gate channels are shared.
- With the width left free the column shrank to 13.71 um, but the sense lines came out
  unequal (UP1 9.0 fF against DN1 14.3 fF), so the pitch stays 14.41 um and the sense risers
  take mirrored slots with an empty slot beside each, the UP risers 1.0 um wide.
- Two empty tracks between lines made the column 3.7 um taller and the stubs longer, so sae
  and eq came out worse (3.73 and 6.65 fF).

With the drawn line wiring in the schematic the row energy at tt rose from 5.83 to 6.70 pJ
(energy bench), and the cycle at ss -40 C from 18.27 to 19.02 ns, with the data and close
margins at -0.17 and -0.39 ns (cycle bench). The whole macro with the new drawing extracted in
all 16 places gave 8.72 pJ at tt, against 13.05 pJ with the old drawing (energy bench).


Preloaded stores lost at power-up
---------------------------------

The cycle bench now stores its two rows before power-up (``preload`` in the access sequence)
instead of writing them through the port, which cuts a run from 355 to 164 s of CPU at tt
-40 C with the same trc (16.248 ns). With the stores set only by ``.ic``, every read at ss
-40 C returned 0: the sequencer's flops came out of the operating point in the middle of an
access, which raised WL7 to 3.0 V at 13 ns, during reset, and the restore left row 7 at the
bitlines' level. A chip's contents after power-up are undefined anyway, so the design is not
changed. The bench holds each preloaded store to its level through a switch until one clock
before the first access, and the same run then gives 19.02 ns against 19.006 ns with the rows
written through the port (cycle bench, ss -40 C, schematic, with the drawn firing-line wiring).


Offset of the drawn sense lines
-------------------------------

On the extracted column the offset bench at tt with no mismatch gave 29.4 mV for the
neighbours at all 1s and 34.8 mV at all 0s, against 7.2 and 10.0 mV on the schematic
(``signoff sim`` with the column listed with its layout, 2026-12-24). With mismatch, one of two
samples resolved low over the whole bracket. We took capacitors out of the extracted column's
netlist by hand and ran the same deck again.

.. list-table::
   :header-rows: 1

   * - column netlist
     - all 1s
     - all 0s
   * - extracted as drawn
     - 29.4 mV
     - 34.8 mV
   * - no capacitor on the sense lines and feet
     - 7.4 mV
     - 11.1 mV
   * - no capacitor on BLT or BLB but to VSS and to each other
     - 29.0 mV
     - 32.4 mV
   * - no sense-line capacitor, then 12 fF to VSS on DN1 and DN2
     - 18.3 mV
     - 22.4 mV
   * - no sense-line capacitor, then 12 fF to VSS on UP1 and UP2
     - 8.0 mV
     - 12.3 mV

The drawing carried about 12 fF on each sense line, since the UP risers had been widened to
match DN. DN discharges through the starved foot, so its wiring delays the pull-down while
the head's plain switch charges UP at once, and the first inverter leans towards a high
output, which the latch reads as a 0. The servo's replica is static and cannot see this.
Wiring on UP costs little for the same reason.

The amplifier block was redrawn so that the DN lines stay short. The feet row, which now also
holds the rest and link devices, sits next to the NMOS pair, DN has one track in each of the
two channels and one riser between them that crosses no row, the two halves are mirrored, and
the UP risers are drawn at the least width. The column grew from 138.7 to 139.6 um. Extracted
(``signoff extract``), with the nominal offset at tt on the extracted column:

.. list-table::
   :header-rows: 1

   * - drawing
     - UP1, UP2
     - DN1, DN2
     - foot1, foot2
     - all 1s
     - all 0s
   * - before
     - 11.9, 11.3 fF
     - 12.2, 12.2 fF
     - 1.3, 2.4 fF
     - 29.4 mV
     - 34.8 mV
   * - feet and NMOS pair in one shared channel, VSS above the bitlines
     -
     - 7.6, 7.3 fF
     -
     - 19.4 mV
     - 22.5 mV
   * - DN risers beside the centre's VSS riser
     -
     - 5.6, 5.7 fF
     -
     - 16.1 mV
     - 18.5 mV
   * - one eq riser left of centre
     -
     -
     -
     - 12.6 mV
     - 15.1 mV
   * - the design: mirrored eq risers
     - 9.4, 9.9 fF
     - 5.8, 6.0 fF
     - 1.2, 1.3 fF
     - 12.2 mV
     - 14.6 mV

Lower DN capacitance did not always lower the offset. DN next to the bitlines coupled 1.2 to
1.3 fF to them and cost 4 mV, and a single eq riser on one side moved the offset by up to
3 mV, because eq falls just as the rest devices release the sense lines. In the design the
rest of the offset is mostly DN's 2.1 fF to the bitlines (7.9 and 10.8 mV without it), and UP
wiring costs under 0.5 mV. The rest and link devices on eq in the feet row raised eq's wiring
from 4.7 to 12.2 fF a column, about 196 fF over 16 columns, which the line driver now carries.
UP1 and UP2 still differ by 0.5 fF.


Equaliser line late after the redraw
------------------------------------

The redrawn column put 196 fF of eq wiring on the line driver, against 75 fF before. The
and4b_4 alone then left VBLP 10.4 mV off VDD/2 at fs (vblp_level, 10 mV). A buf_8 after it
brought VBLP to 7.8 mV and the cycle at ss -40 C to 18.92 ns, but made eq fall so late at T0
that at sf -40 C the wordline stood at 2.04 V while eq at the column was still 1.49 V. BLB then
followed BLT down by 71 mV, and the bitline signal fell to 128.5 mV (split bench, schematic).
The model's stored 0 at ff came out 18.9% slow against the transistors for the same reason
(model bench). A nand4b_4 into an inv_12 drives the line in two stages in place of four, which
gave 193.4 mV at sf -40 C, VBLP 5.4 mV off at fs and the model within 5% at every corner
(``signoff sim``, 2026-12-24).


Sequencer timing at 400 MHz
---------------------------

The first run of the stock OpenROAD flow (slow and fast Liberty, 2.5 ns, 5% derate) missed setup
by 1.72 ns, because every array control was given an output budget against the next rising edge
counted from the clock port. With the controls held instead to a half clock from their own
launching register, three paths still failed at the slow corner:

- the counter to the falling-edge registers of sae and close (-0.60 ns). sae and close are now
  decoded a clock ahead into registers, and the falling-edge registers only retime them;
- the reset synchroniser behind the strobe gate into every gate enable (-0.72 ns). It now runs
  on the free clock;
- REQ three or four gates deep into the gate enables and the counter (-0.08 ns). REQ and WE now
  meet the other terms in one kit cell each.

With wide OR and AND cells kept out of synthesis the setup slack is 0.08 ns and the hold slack
0.13 ns (flow bench). The sequencer takes 5.60 pJ an access from VDDL at tt against 5.16 pJ
before (energy bench, schematic).


Array model
-----------

- The model's wordline first fell as a bare exponential, so at ss it was still at 1.4 V when
  the equaliser closed, and the written 0 rose to 0.16 V. The model was 48% fast at ss. The
  wordline now holds through the level shifter's delay and then ramps, and the equaliser closes
  after its measured delay.
- Stored 0s were 8 to 10% fast at every corner until the equaliser's release charge, the
  cancellers' return and the access device's bulk-charge factor were modelled.
- A write of 0 over a stored 1 stalled at 1.31 V over a 1.25 ns coarse step, since the write
  driver's pull was taken from the same step's levels as the latch's. The write driver now acts
  after the step's other charges, as an RC decay.
- An early equalise (the planted logic fault) left every read right at the port in 2000
  accesses, with cells restored to 0.31 to 0.49 V and 1.49 V. The sequencer's bench therefore
  also checks that every cell of a closed row holds its bit within a tenth of VDD of its rail.


Negative retention from the retention bench
-------------------------------------------

With the late eq line, the stored 0's signal at sf -40 C was already 122.9 mV before any droop,
under the 150 mV the measurement counts down to, and measure/retention.py printed -5685 us
(retention bench, schematic, 2026-12-24). A read already under the bound now tolerates no
droop, so its retention is zero, and a test holds both stored values to that.


An offset trial that depends on the trials before it
----------------------------------------------------

With the offset search cut to a window about the first case's boundary for the second case,
ss sample 1 failed: the window's four trials from 33.5 to 40.5 mV all resolved low, and the
full bracket that followed resolved high at 36 and 40 mV, so measure/offset.py found a trial
that resolved high below one that resolved low (``signoff sim ... offset --corner ss``,
2026-12-25). A decision leans towards the one before it by a few millivolts at ss. The cause
was not isolated; part of the last access left on the lines by the equaliser is the likely
one. The old search, one bisection over the full bracket, meets the same lean but
never compares trials of two searches. The deck now marks each search on a source of its own,
and the post reads each case's boundary from its last search alone; the window's trials only
decide whether the full bracket follows. The same sample then gave 20.85 mV against 20.87 mV
with the full bracket alone.


Device bypass in the cycle and energy decks
-------------------------------------------

Device bypass gave the same trc as the full device load at tt and ss -40 C (16.615 against
16.620 ns, 18.670 ns in both), but in the CI run of commit 25f9975 the cycle bench's two ff runs
left the bitlines equalised at 0.648 V at -40 C and 0.874 V at 85 C, against VDD/2 = 0.99 V,
so they gave no trc; the -40 C run's operating point also needed true gmin stepping. The same
run's energy bench gave 5.81 pJ at sf against 6.89 pJ without bypass. The cause was not
traced; bypass skips a device's evaluation while its terminal voltages move less than the
tolerances, and the slow drift of the equalised lines is such a movement. Both decks
run without it again. The checkerboard keeps it: at ff, pattern 0, its levels and splits stayed
within 1.0 and 2.6 mV of a run without bypass, with 0 bits wrong in both.


Sequencer timing with the cells' own parasitics
-----------------------------------------------

The whole-circuit benches ran the kit's plain cell netlists, which carry no junction areas
and no wiring inside the cell. With every kit cell run as its layout extracted, the macro
failed at slow devices, -40 C and 1.62 V (``signoff sim`` of rw and cycle at ss with
``--at temp=-40``, 2026-12-25): rw read 43 bits wrong and raised DVALID on 11 accesses
against 4 reads, and the cycle bench read 2 bits wrong. The same decks on the plain netlists
read every bit right, with margin_data_ns at -0.17 ns. There were two causes.

- READY was decoded from the phase counter by a nand4bb_1 and a clkinv_1 that drove about 20
  inputs, and the enables of all three clock gates waited for it behind more decoding. At
  ss -40 C they reached the gates after T1, so the gates opened at T1 too: the word line
  cleared before sae and a write turned into a read. The synthesised netlist was mapped for
  area at tt, and OpenSTA with the ss_n40C_1v60 Liberty and an ideal clock gave -1.44 ns on
  it. The flow timed only ss_100C_1v60 and ff_n40C_1v95.
- A read selected its column at T4 and rdata was registered at T5. The column select, the
  array's buffer, the read switch and the data line had one clock, and no constraint held
  them, since the flow's SDC takes rdata as arriving 0.5 ns after the clock.

What is in the design now:

- READY is a register, loaded a clock ahead from the present phase, with a second copy of
  four times the drive for the banks' data inputs. Each gate's own terms are registered a
  clock ahead too, so every enable is a register and one kit cell from the clock, and REQ
  meets the rest in that one cell everywhere, READY's next state included. The phase
  register is three dfxtp_4 cells, and the gates are dlclkp_4 (access bank) and dlclkp_2.
- A read selects its column from T3, so the path to rdata has two clocks. The project row
  read_data_margin holds the data lines settled 0.5 ns ahead of T5 in the cycle bench.
- Synthesis maps at ss_n40C_1v60 with abc's delay target, buffering and sizing, and leaves
  out the cells the flow leaves out. ``make timing`` times the netlist the macro
  instantiates: +0.20 ns setup at ss_n40C_1v60 with its clock propagated as the macro has it.
- The flow times ss_n40C_1v60 as a third corner, cold. Its stock synthesis mapped half
  adders from its own map file, past the list of cells it must not use, so that map is off.
  we_held, behind the access gate, reached the data gate's term 0.01 ns inside the clock, so
  that term reads a copy of we_held on the free clock. The output buffers are buf_2, since
  the resizer chose delay cells for them.
- Every kit cell now runs extracted (signoff/kit_cells.toml), and the project row
  rw_slow_cold runs rw at ss -40 C. signoff supplies the kit cells inside a listed block as
  plain netlists, so the line driver, which is kit cells alone, is included by the decks as
  a level.

The steps on the way, at ss -40 C: OpenSTA on the netlist with an ideal clock went from
-1.44 ns to -0.52 ns with READY registered and abc's delay mapping, to -0.21 ns with the gate
terms registered and the wider gates, and to +0.09 ns with the wide phase register; the flow
went from -0.17 ns (REQ through two gates into READY) to +0.04 ns, +0.01 ns and
+0.08 ns with the changes above. With everything above but the read still selecting at T4,
the cycle bench at ss -40 C saw the data lines cross VDD/2 0.5 to 0.65 ns before T5, and the bit
lines of column 0 equalised to 0.458 V against VDD/2 = 0.81 V, so the run gave no cycle time
(``signoff sim``, 2026-12-25). The row energy of that variant against the design differed by
1.1 to 1.4 pJ at tt (8.95 against 7.54 pJ), ss (5.85 against 7.22 pJ) and sf (7.05 against
5.95 pJ), in both directions, and not at ff and fs; the cause was not traced.

The sequencer now takes 14.41 pJ an access from VDDL at tt against 10.91 pJ for the design
before it, both with the cells extracted (energy bench, ``signoff sim``, 2026-12-25). The
seven registers added on the free clock are the likely part of it; the share was not measured
apart.

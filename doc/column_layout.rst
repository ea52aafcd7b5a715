Drawn column
============

The column is drawn by ``layout/column.py`` with gdstk, straight from the schematics: every
device takes its W, L and m from the SPICE line in ``ip/``, so a resized device redraws by
itself. Each drawing function names the devices of each row, so a block whose circuit
changes is redrawn in its function alone. The precharge and the sense amplifier share one
function, because their rows share channels. ``make layout`` writes
``build/gds/column.gds``, and ``make picture`` renders ``doc/column.png`` from it.

.. image:: column.png

Floorplan
---------

The 16 bitcells sit at the top at a pitch of 4.5 um, each on its own wordline. The periphery
is placed below them: the precharge and the sense amplifier as one block, then the column I/O.
All of it fits within one column pitch of 14.41 um, the pitch of the macro, which the drawing
keeps as its least width. It widens by one riser slot at a time only where a row or the met3
risers would not fit. The column is 139.6 um tall (2012 um2).

.. list-table::
   :header-rows: 1
   :widths: 25 55 20

   * - block
     - rows, top to bottom
     - height
   * - precharge and sense amplifier
     - PMOS balancers and links; NMOS links, cancellers and the equaliser; heads and kick_up
       cancellers; feet, fire devices, kick_dn cancellers, full-on devices and the
       amplifier's links and rest devices; MN1 and MN2; MP1 and MP2
     - 45.2 um
   * - column I/O
     - read PMOS, its copy and the local inverters; write stacks, read NMOS, its copy and the
       local inverters
     - 20.5 um

Bitcell
-------

- The access device (nfet_g5v0d10v5) is at the left of the column, inside one HVI marker that
  covers every cell and dummy. Its drain reaches BLT through local interconnect.
- The MIM store is centred on the column, on a met3 bottom plate that all 16 cells share and
  that is tied to VSS. The store node climbs through met2 to a met3 island and reaches the top
  plate through a met4 strap. The island keeps 1.34 um from the MIM and 1.2 um from the bottom
  plate, which sets the cell's width.
- The dummies are the mirror image of the access devices at the right, with gate and source
  on VSS, so BLB carries the same drains as BLT. A substrate tap sits under each dummy.

Bitlines
--------

In the array BLT and BLB run in met1, as far below the bottom plate as they can be, with a
VSS line on each side of each. The wordlines cross them in met2. Under the array both
bitlines turn to met3 risers of the same length, with VSS between them and an empty slot on
the outside of each. Every periphery channel that holds one bitline holds a track of the same
length for each, with a VSS track between them and an empty track outside.

The wiring capacitance below is from ``signoff extract signoff/column.toml column`` (Magic,
capacitance only) on the column as now drawn, as the sum of every wiring capacitor on the net.

=====  ========  ========
net    to VSS    total
=====  ========  ========
BLT    23.8 fF   39.5 fF
BLB    25.9 fF   39.5 fF
=====  ========  ========

BLT and BLB couple to each other by 4.1 fF. The 15 fF for each bitline that the schematic
carried as an estimate is about a third of what is drawn.

Periphery rows
--------------

- Each device is one finger, with its source on the left and its drain on the right, unless
  it is the mirror image of a device of the other inverter. Gates are contacted on one side of
  the row and sources and drains on the other, and each side has its own channel of met2
  tracks.
- Every device's diffusion lies against the source and drain side of its row, so that the
  stubs of a narrow device beside a wide one stay short. Its gate poly runs across the rest
  of the row to the gate contact.
- Every net has one track in each channel it reaches. A met3 riser joins the tracks of a net
  that reaches more than one channel. Ports that are shared by every column run the full
  width of the column, so columns abut. CSEL, WDATA and DL differ from column to column and
  stop short of the edges.
- In the precharge and amplifier block, two rows whose gates face each other share one gate
  channel. Where a stub of one row would meet a stub of another net from the facing row, the
  narrower row is moved sideways to the nearest offset that clears it. Stubs of one net that
  meet on one track either overlap or keep the spacing of their via pads.
- MP1 with MP2 and MN1 with MN2 are each drawn as ABBA, each device halved, with dummy poly
  at both ends of the run. The precharge's devices of each polarity form one run, mirrored
  about its middle, with dummy poly at its ends.
- Every row has a substrate or well tap at each end.

Firing and equaliser lines
--------------------------

Each firing line gates one PMOS and one NMOS (sae the first inverter's kick_up canceller and
fire device, sae_b its head and kick_dn canceller, and likewise sae2 and sae2_b), so the heads
row and the feet row face each other across one gate channel. Each of sae, sae2, sae_b, sae2_b,
full and nbias is then a single met2 track across the column, with no riser. The precharge's
PMOS row and the NMOS row below it face each other in the same way across the channel of eq
and eq_b. eq also gates the amplifier's rest and link devices, which sit in the feet row (see
Sense lines), so it has a second track in the firing lines' channel and a riser on each side
of the column between the two. Before the firing lines were redrawn, each line had a track in
two channels and a met3 riser of 12 to 47 um between them, next to the risers of the other
lines.

The lines are drawn at met2's least width (0.14 um) on every other track, so that no two are
closer than 0.7 um. A VDD track runs between each line and its complement (sae2 and sae_b, eq_b
and eq), and nbias lies between a VSS track and the feet row, away from the firing lines. Each
line lies next to the row that holds most of its gates, so that fewer stubs cross the channel.

The figures below are the sum of every wiring capacitor on the net in
``build/extracted/column.spice``, from ``signoff extract signoff/column.toml column``, for one
column, before the firing lines were redrawn (the drawing with the rest PMOS devices removed)
and on the column as drawn now.

========  ========  ========  ==============================
net       before    now       largest coupling now
========  ========  ========  ==============================
sae       13.8 fF   3.8 fF    VSS 1.1 fF, sae2 0.8 fF
sae_b     12.0 fF   4.1 fF    VSS 1.1 fF, VDD 1.0 fF
sae2      12.7 fF   4.1 fF    VSS 1.1 fF, VDD 1.0 fF
sae2_b    14.8 fF   4.0 fF    VSS 1.1 fF, full 0.9 fF
full      3.5 fF    3.9 fF    VSS 1.3 fF, eq 1.1 fF
eq        20.1 fF   12.2 fF   VSS 6.3 fF, VDD 1.8 fF
eq_b      9.3 fF    4.0 fF    VDD 1.4 fF, VSS 1.4 fF
nbias     5.1 fF    3.5 fF    VSS 2.4 fF
========  ========  ========  ==============================

sae and sae_b, and sae2 and sae2_b, couple by 0.45 fF, and eq and eq_b by 0.79 fF. nbias
couples at most 0.15 fF to any switching net (eq). Over 16 columns a firing line carries about
60 fF of wiring. eq carries about 200 fF, against 75 fF while the rest and link devices sat in
the precharge's NMOS row, because of its second track and its two risers.

We also tried two empty tracks between lines, which makes the column 3.7 um taller. The longer stubs
and risers across it gave back what the wider spacing saved (sae 3.7 fF, eq 6.7 fF), so the
single empty track was kept. Without any empty track, sae2 and sae_b rose to 4.3 fF.

Sense lines
-----------

Each inverter has two sense lines. DN reaches its half of the NMOS pair, the fire device,
the kick_dn canceller, the full-on device, the link to VSL and the rest device. UP reaches its
half of the PMOS pair, the head, the kick_up canceller and the rest device. Wiring on DN costs
far more offset than wiring on UP, because the starved foot discharges DN slowly, so the
drawing keeps DN short and lets UP carry the rest.

- The feet row lies directly above the NMOS pair and holds every DN device besides the pair,
  the rest and link devices included. DN then has one track in the feet row's channel and one
  in the NMOS pair's channel, and a riser of 8 um between them that crosses no row.
- In every channel the sense lines' tracks lie at the end next to their row. In the feet row's
  channel VSL runs between UP1 and UP2, with an empty track outside each.
- The second inverter's devices in the feet row and the heads row are the mirror image of the
  first's, with source and drain swapped, and each foot lies beside its fire device.
- Riser slots are mirrored about the column's centre. UP and DN of the two inverters take
  mirrored slots with an empty slot on each side, away from the fixed VSS and bitline risers.
  VDD and eq get a riser on each side as well. eq falls just as the rest devices let go of the
  sense lines, and with a single eq riser beside one half the offset moved by up to 3.2 mV.
- Where the two tracks of a mirror pair in one channel differ in length, the shorter one is
  grown to the length of the other.

The figures below are from ``signoff extract signoff/column.toml column`` as above, and the
offsets from the offset bench at tt without mismatch (``--samples 0``) on the extracted
column, with the harness's bitline wiring capacitors left out, since the extraction holds them.

========  ================  ========  ============================
net       before the redraw now       largest coupling now
========  ================  ========  ============================
UP1       11.9 fF           9.4 fF    VSS 3.4 fF, VDD 1.9 fF
DN1       12.2 fF           5.8 fF    VSS 2.2 fF, UP1 0.84 fF
UP2       11.3 fF           9.9 fF    VSS 3.6 fF, VDD 2.0 fF
DN2       12.2 fF           6.0 fF    VSS 2.3 fF, UP2 0.81 fF
foot1     1.3 fF            1.2 fF    VSS 0.56 fF, DN1 0.44 fF
foot2     2.4 fF            1.3 fF    VSS 0.59 fF, DN2 0.50 fF
========  ================  ========  ============================

The offset was 29.4 mV for a one and 34.8 mV for a zero before the redraw and is 12.2 and
14.6 mV now. The schematic gives 7.2 and 10.0 mV. With DN's wiring capacitors removed from the
extracted netlist it falls to 5.9 and 8.4 mV, while removing UP's changes it by less than
0.5 mV. Per fF, DN's coupling to the bitlines costs most (2.1 fF in all, 7.9 and 10.8 mV
without it), then its coupling to UP (1.7 fF, 9.7 and 12.6 mV without it) and to VSS (4.5 fF,
9.7 and 12.1 mV without it).

The attempts below led to this drawing, each measured as above.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - drawing
     - DN1, DN2
     - UP1, UP2
     - offset, one and zero
   * - before the redraw: rest and link devices in the precharge's NMOS row, UP risers 1.0 um
       wide
     - 12.2, 12.2 fF
     - 11.9, 11.3 fF
     - 29.4, 34.8 mV
   * - feet row above the NMOS pair with the rest and link devices, both rows sharing one
       channel (VSS above the bitlines there)
     - 7.6, 7.3 fF
     - 10.0, 10.4 fF
     - 19.4, 22.5 mV
   * - each row with its own channel and a short DN riser
     - 7.2, 7.6 fF
     - 9.4, 10.5 fF
     - not run
   * - diffusion against the stub side of each row
     - 6.2, 6.5 fF
     - 9.0, 10.2 fF
     - not run
   * - sense tracks next to the NMOS pair in its channel
     - 5.6, 5.6 fF
     - 9.0, 9.7 fF
     - 11.9, 14.8 mV
   * - mirrored halves and slots, VDD and eq risers on both sides (now)
     - 5.8, 6.0 fF
     - 9.4, 9.9 fF
     - 12.2, 14.6 mV
   * - DN risers inside the UP risers
     - 5.4, 5.6 fF
     - 9.4, 9.9 fF
     - 13.2, 15.6 mV
   * - DN risers beside the centre's VSS riser, within the NMOS pair (DN to the bitlines
       1.3 and 1.2 fF)
     - 5.6, 5.7 fF
     - 9.2, 9.7 fF
     - 16.1, 18.5 mV
   * - one eq riser beside VDD's, left of the centre (eq 10.1 fF)
     - 5.7, 5.9 fF
     - 9.2, 9.8 fF
     - 12.6, 15.1 mV
   * - one eq riser beside VDD's, right of the centre
     - 5.7, 5.9 fF
     - 9.3, 9.7 fF
     - 14.9, 17.8 mV

UP1 and UP2 still differ by 0.5 fF, mostly in their coupling to VSS and VDD. Moving VDD's
riser to the other side of the centre, an empty track between the UP tracks and VDD's, and
mirror-image UP tracks in the PMOS pair's channel each changed the difference by about 0.1 fF.

Ports
-----

================  ====================================
port              label
================  ====================================
wl0 to wl15       met2, at the left edge
every other port  met2, on the port's highest track
================  ====================================

Checks and results
------------------

``signoff run signoff/column.toml`` runs DRC (the kit's KLayout deck and Magic's full rules),
LVS (Magic and netgen), the extraction and the column bench. The planted layout fault
straps the dummies' drains to BLT, which LVS must refuse.

The column bench runs the extracted column as column 0 of the array, with the other 15
columns, the wordline drivers, line driver, lead delay, servo, VBLP and VSL generators and
control buffers as schematic transistors, driven from the shared access schedule through kit
cells. It writes A = 1, reads A, writes B = 0, reads B, then reads A and B again, each after
an access of the other value. The figure is the split at the moment UP1 or DN1 has moved
20 mV the firing way after its rest 3 ns past T0, the least of the four reads.

The figures below are from the ``signoff run -j 2 signoff/column.toml`` of 2026-12-24 started
at 22:39, on the extracted column with the sense lines drawn as above. All DRC, LVS and fault
items passed, and the verdict was SIGNOFF PASS.

======  ===============  ==============
corner  -40 C            85 C
======  ===============  ==============
tt      248.5 mV         246.1 mV
ss      247.1 mV         243.7 mV
ff      247.0 mV         243.7 mV
sf      202.7 mV         200.7 mV
fs      247.8 mV         239.5 mV
======  ===============  ==============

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
risers would not fit. The column is 138.7 um tall (1999 um2).

.. list-table::
   :header-rows: 1
   :widths: 25 55 20

   * - block
     - rows, top to bottom
     - height
   * - precharge and sense amplifier
     - PMOS balancers and links; NMOS links, cancellers and the equaliser, with the
       amplifier's rest and link devices at both ends; MN1 and MN2; MP1 and MP2; heads and
       kick_up cancellers; feet, fire, full-on and kick_dn cancellers
     - 44.3 um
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
BLT    23.6 fF   41.4 fF
BLB    26.3 fF   40.2 fF
=====  ========  ========

BLT carries 1.2 fF more than BLB in all, mostly to VBLP and DL. BLT and BLB couple to each
other by 4.7 fF. The 15 fF for each bitline that the schematic carried as an estimate is about
a third of what is drawn.

Periphery rows
--------------

- Each device is one finger, with its source on the left and its drain on the right, so all
  devices of a row have the same orientation. Gates are contacted on one side of the row and
  sources and drains on the other, and each side has its own channel of met2 tracks.
- Every net has one track in each channel it reaches. A met3 riser joins the tracks of a net
  that reaches more than one channel. Ports that are shared by every column run the full
  width of the column, so columns abut. CSEL, WDATA and DL differ from column to column and
  stop short of the edges.
- In the precharge and amplifier block, two rows whose gates face each other share one gate
  channel. Where a stub of one row would meet a stub of another net from the facing row, the
  narrower row is moved sideways to the nearest offset that clears it.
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
and eq_b, and the amplifier's rest and link devices sit in that NMOS row, so eq is one track
too. Before this, each line had a track in two channels and a met3 riser of 12 to 47 um
between them, next to the risers of the other lines.

The lines are drawn at met2's least width (0.14 um) on every other track, so that no two are
closer than 0.7 um. A VDD track runs between each line and its complement (sae2 and sae_b, eq_b
and eq), and nbias lies between a VSS track and the feet row, away from full and the firing
lines. Each line lies next to the row that holds most of its gates (eq next to the NMOS row,
which holds seven of its nine), so that fewer stubs cross the channel.

The sense lines reach three channels each, so they keep their risers. The risers of UP1 and
DN1 take mirrored slots on the left of the bitlines and those of UP2 and DN2 on the right, DN
next to the middle and UP two slots out, with an empty slot beside each. Both risers of a pair
span the same height, and the sense lines' tracks lie at the end of their channels away from
the VDD and VSS tracks. DN reaches more devices than UP (the kick_dn canceller, the full-on
device and the link to VSL), and with risers alike it carried about 2 fF more in both pairs.
The UP risers are therefore drawn 1.0 um wide, against 0.37 um for the others.

The figures below are the sum of every wiring capacitor on the net in
``build/extracted/column.spice``, from ``signoff extract signoff/column.toml column``, for one
column, before the redraw (the drawing with the rest PMOS devices removed) and after it.

========  ========  ========  ==============================
net       before    after     largest coupling after
========  ========  ========  ==============================
sae       13.8 fF   3.5 fF    VSS 1.0 fF, sae2 0.8 fF
sae_b     12.0 fF   3.8 fF    sae2_b 1.0 fF, VDD 1.0 fF
sae2      12.7 fF   3.7 fF    VSS 1.0 fF, VDD 1.0 fF
sae2_b    14.8 fF   3.7 fF    sae_b 1.0 fF, full 0.9 fF
full      3.5 fF    3.1 fF    VSS 1.6 fF, sae2_b 0.9 fF
eq        20.1 fF   4.7 fF    VSS 2.1 fF, VDD 1.2 fF
eq_b      9.3 fF    3.7 fF    VDD 1.3 fF, VSS 1.2 fF
nbias     5.1 fF    3.6 fF    VSS 2.6 fF
UP1       11.7 fF   11.9 fF   VDD 4.8 fF, DN1 2.7 fF
DN1       12.9 fF   12.2 fF   VSS 5.7 fF, UP1 2.7 fF
UP2       10.8 fF   11.3 fF   VSS 3.1 fF, VDD 2.9 fF
DN2       11.6 fF   12.2 fF   VSS 5.1 fF, UP2 2.7 fF
========  ========  ========  ==============================

sae and sae_b, and sae2 and sae2_b, now couple by 0.40 fF, and eq and eq_b by 0.78 fF. nbias
couples at most 0.15 fF to any switching net. Over 16 columns a firing line carries about
60 fF of wiring, still twice the 20 to 30 fF that the line driver's estimates hold.

We also tried two empty tracks between lines, which makes the column 3.7 um taller. The longer stubs
and risers across it gave back what the wider spacing saved (sae 3.7 fF, eq 6.7 fF), so the
single empty track was kept. Without any empty track, sae2 and sae_b rose to 4.3 fF.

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
at 17:48, on the extracted column with the firing lines and sense risers drawn as above. All
DRC, LVS and fault items passed, and the verdict was SIGNOFF PASS.

======  ===============  ==============
corner  -40 C            85 C
======  ===============  ==============
tt      243.8 mV         241.3 mV
ss      240.7 mV         237.9 mV
ff      242.4 mV         239.1 mV
sf      198.3 mV         196.4 mV
fs      245.5 mV         234.5 mV
======  ===============  ==============

Drawn column
============

The column is drawn by ``layout/column.py`` with gdstk, straight from the schematics: every
device takes its W, L and m from the SPICE line in ``ip/``, so a resized device redraws by
itself. Each block has its own drawing function, which names the devices of each row, so a
block whose circuit changes is redrawn in that function alone. ``make layout`` writes
``build/gds/column.gds``, and ``make picture`` renders ``doc/column.png`` from it.

.. image:: column.png

Floorplan
---------

The 16 bitcells sit at the top at a pitch of 4.5 um, each on its own wordline. The periphery
is placed below them in the order precharge, sense amplifier and column I/O. All of it fits
within one column pitch. The pitch is the widest row, widened by one riser slot at a time
until every met3 riser fits, which gives 14.41 um for the present circuit. The column is
143.9 um tall (2073 um2). The sense lines' kick cancellers widened the amplifier's rows, and
with them the pitch, from 11.61 um.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - block
     - rows, top to bottom
     - height
   * - precharge
     - PMOS balancers and links; NMOS links, cancellers and the equaliser
     - 13.1 um
   * - sense amplifier
     - heads and rest PMOS; MP1 and MP2; MN1 and MN2; feet, fire and full-on NMOS; rest and
       link NMOS
     - 34.3 um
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
capacitance only) on the column as now drawn.

=====  ========  ========
net    to VSS    total
=====  ========  ========
BLT    33.0 fF   49.7 fF
BLB    35.0 fF   47.9 fF
=====  ========  ========

BLT carries 1.8 fF more than BLB in all, mostly to VBLP, DL and the write stack's enable
node. BLT and BLB couple to each other by 3.5 fF. The 15 fF for each bitline that the
schematic carried as an estimate is about a third of what is drawn.

Periphery rows
--------------

- Each device is one finger, with its source on the left and its drain on the right, so all
  devices of a row have the same orientation. Gates are contacted on one side of the row and
  sources and drains on the other, and each side has its own channel of met2 tracks.
- Every net has one track in each channel it reaches. A met3 riser joins the tracks of a net
  that reaches more than one channel. Ports that are shared by every column run the full
  width of the column, so columns abut. CSEL, WDATA and DL differ from column to column and
  stop short of the edges.
- MP1 with MP2 and MN1 with MN2 are each drawn as ABBA, each device halved, with dummy poly
  at both ends of the run. The precharge's devices of each polarity form one run, mirrored
  about its middle, with dummy poly at its ends.
- Every row has a substrate or well tap at each end.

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

The figures below are from the ``signoff run signoff/column.toml`` of 2026-12-24 started at
14:43, on the extracted column with the kick cancellers and the redrawn bitlines. All DRC, LVS and fault items passed.

======  ===============  ==============
corner  -40 C            85 C
======  ===============  ==============
tt      233.7 mV         231.8 mV
ss      230.5 mV         229.5 mV
ff      230.7 mV         230.7 mV
sf      190.9 mV         189.2 mV
fs      229.5 mV         227.8 mV
======  ===============  ==============


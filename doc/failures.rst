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
gate area is now copied onto BLB by two devices whose source is tied to their drain
(xbal_p on UP1, xbal_n on DN1), which never conduct.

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
bench). The write stack shared one tail node between its two data devices, so whichever
data device was on hung the floating tail, about 10 fF of junction and channel, on BLT or
BLB. A bitline of about 50 fF moves by roughly 10 mV for each femtofarad of imbalance at
equalise. Each side now has its own stack with the select device next to the bitline, so
a column that is not being written shows BLT and BLB the same junction whatever the data.

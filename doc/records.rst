Records on the array model
==========================

The transistor benches cannot run a March test, a walking pattern or a hold time over all 256
cells, so we run these records on the array model with the sequencer as RTL, as in the logic
bench. ``model/records_bench.sv`` drives the macro's port, compares every read at DVALID with a
reference memory, and prints ``records.bit_errors`` (every bit read wrong, four for a read that
never delivers) and ``records.reads``. ``scripts/records.py`` takes the model's parameters from
the ``model`` bench at a corner and temperature, compiles the bench with them and runs it in
Icarus. Any failure to run, compile or read the figures fails the target, and so does a bit
read wrong in a pattern record. A ``model`` bench that misses its own row still leaves its
parameters, and the target prints its exit status and goes on.

The model steps as in the logic bench (50 ps fine steps, coarse steps of up to 1.25 ns) with a
fine window of 1.25 ns, because the cancellers end 0.86 ns after eq at tt 85 C and 1.23 ns at
ss 85 C, and the model refuses a window that ends before them.

Targets
-------

None of these targets is part of CI. Each one runs the ``model`` bench once for every corner and
temperature it needs and keeps the run under ``build/records/model``, so a later target at the
same corner takes the parameters from there.

.. list-table::
   :header-rows: 1

   * - target
     - command
     - records
     - corners
   * - ``make march``
     - ``python3 scripts/records.py march``
     - March C- on three data backgrounds
     - tt, 27 C
   * - ``make patterns``
     - ``python3 scripts/records.py patterns``
     - checkerboard and its inverse
     - tt, 27 C
   * - ``make walking``
     - ``python3 scripts/records.py walking``
     - walking 1 and walking 0
     - tt, 27 C
   * - ``make hold``
     - ``python3 scripts/records.py hold``
     - hold time
     - tt, ss, ff, sf, fs, all at 85 C
   * - ``make records``
     - all four above
     -
     -

``CORNERS`` (for example ``make march CORNERS=ss,ff``) runs a target at other corners, each
pattern record at its corner's own temperature from the specification's corner list.

Records
-------

Bit b of word c in row r is column 4b+c. Accesses run back to back through the port.

- March C- runs on words: {w0} up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) {r0}, where 0 is
  the data background and 1 its inverse. It runs on the backgrounds 0000, 0101 and 0011, so
  that every pair of bits in a word is written both alike and opposite. Up is row 0 word 0 to
  row 15 word 3. That is 1920 accesses, 960 of them reads.
- The checkerboard holds (r + column) mod 2 in every cell, which makes every word all 0s or all
  1s, and the inverse holds its complement. Each is written over all 64 words and read back.
- The walking 1 writes all 0s, then sets one cell at a time, reads all 64 words and clears the
  cell again, for all 256 cells. The walking 0 is its complement. Each takes 16,960 accesses.

Results
~~~~~~~

The parameters are those of the ``model`` bench at tt and 27 C (``signoff sim
signoff/sukdrive.toml model --corner tt --at temp=27``, schematic, commit 09121e9, 2026-12-24),
where the model's split_error_pct is -0.19%.

.. list-table::
   :header-rows: 1

   * - record
     - reads
     - bits wrong
     - CPU in Icarus
   * - March C-, three backgrounds
     - 960
     - 0
     - 23.0 s
   * - checkerboard
     - 64
     - 0
     - 1.5 s
   * - inverse
     - 64
     - 0
     - 1.5 s
   * - walking 1
     - 16384
     - 0
     - 226.6 s
   * - walking 0
     - 16384
     - 0
     - 246.3 s

March C- and both checkerboards also read back with 0 bits wrong at the other four corners,
each at its own temperature (``python3 scripts/records.py march --corners ss,ff`` and
``--corners fs,sf``, then the same for ``patterns``, commit 09121e9). At ff -40 C the ``model``
bench itself missed its row, with split_error_pct at +18.89%, the model slow on a stored 0
(0.460 ns against 0.382 ns of the transistors), so the ff record runs on a model that is known
to be off there.

.. list-table::
   :header-rows: 1

   * - corner
     - ``model`` bench split_error_pct
     - March C-, 960 reads
     - checkerboard / inverse, 64 reads each
     - CPU in Icarus, March
   * - ss, 85 C
     - +2.76%
     - 0 bits wrong
     - 0 / 0
     - 39.2 s
   * - ff, -40 C
     - +18.89%
     - 0 bits wrong
     - 0 / 0
     - 33.7 s
   * - sf, 85 C
     - +4.95%
     - 0 bits wrong
     - 0 / 0
     - 32.1 s
   * - fs, -40 C
     - +1.61%
     - 0 bits wrong
     - 0 / 0
     - 36.4 s

The first March run found 60 bits wrong at tt 85 C. A write of a 0 over a stored 1 stopped with
the store at 1.31 V, so the next read restored the 1. The model added the write driver's pull and
the latch's drive from the same step's levels, and limited the pull to the bitline's own charge.
Over a 1.25 ns step the latch put back 1.15 V each step, more than the pull could take, and BLT
stalled there. The write driver now acts after the step's other charges, as an RC decay of the
pulled bitline with the pair coupling carried to the other one. At the fine step this is the
same as before, and the ``model`` bench at tt gave the same column times to 0.1 ps before and
after the change (-0.19%). At fs -40 C it moved from +1.62% to +1.61%. The logic bench still gave 0 mismatches over 10244 accesses
(``signoff sim signoff/sukdrive.toml logic``, 107 s of CPU).

Hold time
---------

Each trial writes the checkerboard, lets the array idle for a gap, reads every word, and then
does the same with the inverse, so that every cell holds both a 0 and a 1 once. The bench stops
the clock through the gap, with eq high and every wordline low, and the model then takes no step.
A row's leakage is applied in closed form when it next opens, so a gap of any length costs the
same. Every row is read about 1.25 us after the gap's length from its last write.

The search starts with a 4 us gap and doubles it until a trial reads a bit wrong (at most 30
doublings), then halves the bracket seven times. The figure is the longest gap that read back
without error and the shortest that did not. The parameters are those of the ``model`` bench at
each corner and 85 C (``signoff sim signoff/sukdrive.toml model --corner C --at temp=85``,
schematic, commit 09121e9, 2026-12-24), run by ``make hold`` itself.

.. list-table::
   :header-rows: 1

   * - corner, 85 C
     - leakage at 0 V / at VDD (pA)
     - store (fF)
     - passes
     - fails
     - first failure
     - trials
     - CPU in Icarus
   * - tt
     - 25.2 / -1.90
     - 26.2
     - 1216 us
     - 1224 us
     - 36 stored 0s
     - 17
     - 53.7 s
   * - ss
     - 8.27 / -1.72
     - 30.7
     - 4288 us
     - 4320 us
     - 204 stored 0s
     - 19
     - 72.3 s
   * - ff
     - 77.1 / -2.08
     - 22.2
     - 358 us
     - 360 us
     - 64 stored 0s
     - 15
     - 55.5 s
   * - sf
     - 185.9 / -1.72
     - 22.2
     - 118.0 us
     - 118.5 us
     - 8 stored 0s
     - 13
     - 48.4 s
   * - fs
     - 3.02 / -1.72
     - 30.7
     - 14.72 ms
     - 14.78 ms
     - all 256 stored 0s
     - 20
     - 98.8 s

The shortest hold time is at sf, 118 us, where the access device leaks most into a stored 0.
A stored 1 never failed first.

What the figures show
~~~~~~~~~~~~~~~~~~~~~

- The leakage at VDD is ngspice's gmin of 1 pS across the store at every corner (1.62 pA at
  1.62 V, 1.98 pA at 1.98 V), so the model knows nothing of a stored 1's own leakage. A 1 only
  ever decays towards the level where the two leakages balance, which stays above VDD/2 at every
  corner here.
- At 85 C the leakage at 0 V is the device's own at tt, ss, ff and sf, 5 to 100 times the floor's
  current. At fs it is 3.0 pA, under twice the floor's, and the stored 0 there rises towards
  1.03 V through a slope that the floor sets as much as the device, so the fs figure is not the
  device's hold time. At -40 C both leakages read the floor (see the array model note), which is
  why we ran no cold hold record.
- Leakage is linear in the store's level between the two points taken with the bitline at VDD/2.
  Every cell has the same parameters and the amplifier its servoed offset, so the figure is one
  hold time for the array and not the tail of a spread. Which cells fail first at the failing gap
  is set by the access before each read on the same bitlines and by the model's step grid. In the
  fs trial all 256 stored 0s failed in the same 64 us step of the bracket.

Against the retention row
~~~~~~~~~~~~~~~~~~~~~~~~~

The retention bench at 85 C (``signoff sim signoff/sukdrive.toml retention --at temp=85``, the
five corners, schematic, 2026-12-24) gave retention.retention_us of 141.5 us at tt, 542 us at ss,
34.2 us at ff, 7.07 us at sf and 1431 us at fs. The model's hold times are 8 to 17 times longer at
the same corners and in the same order, because retention counts only the droop that still leaves
150 mV of split, and holds the leakage of the freshly restored level (a 0 restores a little
below 0 V) through the whole droop. In the model the leakage falls as the store rises, and a
trial fails only where the read resolves the wrong way.

CPU time
--------

Every target ran once from an empty ``build/records`` on 2026-12-24, on one thread.

.. list-table::
   :header-rows: 1

   * - target
     - CPU
     - of which the ``model`` bench
   * - ``make march``
     - 49.5 s
     - 26.2 s (tt, 27 C)
   * - ``make patterns``
     - 3.2 s
     - none, its parameters from ``make march``
   * - ``make walking``
     - 473.1 s
     - none, its parameters from ``make march``
   * - ``make hold``
     - 465.6 s
     - 136.2 s (five corners at 85 C)

The four together, as ``make records``, come to 991 s of CPU. From an empty
``build/records``, ``make patterns`` or ``make walking`` alone also runs the ``model`` bench at tt,
about 26 s more.

Run times
=========

We run every bench as one ngspice process on one thread (``set num_threads=1``). The times
below are CPU seconds of that process, user and system, taken with ``/usr/bin/time -v`` or
read from the process's counters every 5 s. Runs are on the schematic unless a section says
otherwise. The machine has
8 cores and was shared with other simulations at a load of 5 to 10, which moves a run's time
by up to a quarter: the same checkerboard deck with the same 4318 time points took 119 s in
one run and 148 s in another.

CPU time of the configuration
-----------------------------

A bench runs once for every corner, every value of its rows' ``at`` and every mismatch sample
that its rows ask for. Rows that read the same figure at the same point share one run, as
``signoff sim`` showed for the two energy rows at tt. The total of a bench is its runs times
the CPU time of one run in the column before it.

.. list-table::
   :header-rows: 1

   * - bench
     - rows
     - runs
     - CPU a run
     - total, CPU minutes
     - run that gave the time
   * - checkerboard
     - checkerboard
     - 5 corners x 2 patterns = 10
     - 754 s
     - 126
     - checkerboard at tt (757 s and 711 s) and fs (760 s and 788 s), mean of the four
   * - cycle
     - cycle_time
     - 5 corners x 2 temperatures = 10
     - 409 s
     - 68
     - cycle, tt, -40 C
   * - offset
     - offset, offset_sigma_sdsa
     - 5 corners x 40 samples = 200
     - 13.5 s
     - 45
     - offset, tt, two samples in 27 s
   * - rw
     - rw_typical, rw_every_corner
     - 5
     - 452 s
     - 38
     - rw, tt
   * - energy
     - energy, energy_every_corner
     - 5
     - 174 s
     - 14.5
     - energy, tt
   * - precharge
     - precharge_settled
     - 5
     - 134 s
     - 11.2
     - precharge, tt
   * - split
     - bitline_signal, wl_split
     - 5 corners x 2 temperatures = 10
     - 42 to 67 s
     - 9.1
     - split, all ten runs, 543 s together
   * - conventional
     - offset_sigma_conventional
     - 40 samples at tt = 40
     - 12 s
     - 8.0
     - conventional, tt, two samples in 24 s
   * - retention
     - retention
     - 5 corners at 85 C = 5
     - 25 to 29 s
     - 2.3
     - retention, all five runs, 137 s together
   * - loops
     - loop_stability, loop_startup
     - 5 corners x 2 temperatures = 10
     - 12.4 s
     - 2.1
     - loops, tt, 85 C
   * - model
     - model_split
     - 5
     - 32 to 43 s
     - 3.1
     - model, all five runs, 184 s together
   * - logic
     - logic_mismatches, logic_accesses, logic_reset_unknowns
     - 1, no corners
     - 92 to 97 s
     - 1.6
     - logic, two runs of commit 71c8728's bench
   * - all
     -
     - 311
     -
     - 329
     -

The whole configuration so comes to about 329 CPU minutes, and with the column
configuration's 13.5 (below) CI needs about 342, 102 more than the 240 it is given. The
sequencer's flow rows are not in the table. The logic bench runs the sequencer and the array
model in Icarus alone, 96.0 s of its 97 s, and its planted fault (early equalise) runs it once
more in 114 s. The four benches of the whole circuit hold most of it:

- The checkerboard runs the sequencer in Icarus through d_cosim and costs 0.29 s of CPU for
  each simulated nanosecond.
- rw, cycle and energy run the sequencer as its kit cells in transistors, at 1.6 to 2.6 s for
  each nanosecond. The specification asks for the transistor sequencer in rw, and energy
  needs it for logic_pj. The cycle row asks for neither, and cycle in d_cosim would take
  about 50 s a run at the checkerboard's rate, 8 minutes for its ten runs in place of 68.

Checkerboard
------------

The checkerboard runs the sequencer as its synthesised netlist in Icarus through d_cosim,
every output buffered by kit cells as transistors. With the sequencer as transistors, the
first 300 ns at tt took 925 s (3.08 s for each nanosecond) in the first cut, so one run of
2595 ns would take over two hours.

Each corner makes two runs. The deck gets ``.param pattern`` = 0 (the checkerboard written
over all 256 cells and read back) or 1 (its inverse), and one stimulus file drives either
sequence, its levels chosen by the parameter. A run is 128 accesses, 2595 ns.

We tried these settings on the first 300 ns at tt, with the amplifier as it was before the
servo and every dummy a device of its own:

.. list-table::
   :header-rows: 1

   * - setting
     - time points
     - CPU
   * - 100 ps step, which also limits the largest time step
     - 5669
     - 153 s
   * - 1 ns step
     - 4318
     - 119 s and 148 s in two runs
   * - 2.5 ns step
     - 4318
     - 132 s
   * - 1 ns step, bridge edges of 100 ps in place of 20 ps
     - 4334
     - 157 s
   * - 1 ns step and device bypass (``.options bypass=1``)
     - 4325
     - 105 s, 65 s of it loading devices against 97 s without bypass

The clock's edges every 1.25 ns set the time steps, so a limit above 1 ns gains nothing.
Dropping the event nodes' data (``esave none``) gave the same time points and no gain. The
deck runs at the 1 ns step with device bypass and saves only DVALID and DOUT. rw
takes the same two settings, which brought its tt run from 503 s to 452 s.

Each corner of the clock's PULSE is a breakpoint, where ngspice cuts its step to a tenth
before it grows it again, and the clock has 2076 edges in a run. Since the sequencer runs in
Icarus, the stimulus now gives it the clock as digital events (an XSPICE ``d_source`` read
from ``build/stim/checkerboard_clock.txt``) at the PULSE's mid-edge times. On the first
300 ns at tt the time points fell from 4399 to 2051 and the CPU from 71 to 44 s (ngspice
alone, two threads, schematic). Whole runs on one thread, 2026-12-24:

.. list-table::
   :header-rows: 1

   * - clock
     - corner
     - pattern 0
     - pattern 1
     - load
   * - PULSE through a bridge
     - tt
     - 953 s
     - 919 s
     - about 6
   * - digital events
     - tt
     - 499 s
     - 481 s
     - about 2
   * - digital events
     - ss
     - 436 s
     - 437 s
     - about 3

The PULSE runs and the ss runs are ``signoff sim`` runs, timed from the deck's writing to the
waves' (ngspice held 99.8% of a core throughout), and the tt runs with events are ngspice
alone under ``/usr/bin/time``. Every one of them read its 64 words with no bit error. The
load differed between the first two rows, so part of the gain is the machine's, but the
time points alone halved.

Whole runs, each with no bit error:

.. list-table::
   :header-rows: 1

   * - circuit
     - corner
     - pattern 0
     - pattern 1
   * - amplifier before the servo, 16 dummies a column
     - tt
     - 915 s
     - 935 s
   * - servoed amplifier, the 16 dummies as one device
     - tt
     - 1048 s
     - 1051 s
   * - the same
     - fs
     - 997 s
     - 989 s
   * - amplifier devices at W = 2 um, L = 1 um
     - tt
     - 757 s
     - 711 s
   * - the same
     - fs
     - 760 s
     - 788 s

The servoed amplifier has ten more devices in every column than the one before it. The last
two rows ran at a load of about 5 and 10.

Other benches
-------------

The split and retention decks run at a 100 ps step. With the servoed amplifier before its
devices went to W = 2 um, the split bench at 20 ps took 143 s at tt 85 C and gave 371.5 mV
and 0.610 ns, against 46 s, 371.2 mV and 0.619 ns at 100 ps. The
retention bench first swept its leakage cell's store as an operating point of the whole
array, with gmin stepping at every point, which took 174 to 388 s a corner. It now holds 18
copies of the access device on a grid of levels around VSS and VDD through the transient,
and a run takes 25 to 29 s.

Column bench
------------

One run of the column bench at tt and 85 C, on the extracted column, took 91 s of CPU on
one thread (ngspice alone, 2026-12-24). The ``signoff run signoff/column.toml`` of
2026-12-24 started at 06:48, with its ten bench runs, DRC, LVS, extraction and planted
fault, took 7 min 1 s of wall time with two runs at a time, and 13 min 32 s of CPU.

Whole configuration
-------------------

The ``signoff run signoff/sukdrive.toml`` of 2026-12-24 started at 07:12, with up to seven
runs at a time on a machine that other simulations shared, took 69 min 49 s of wall time and
353 min 45 s of user CPU, over the budget of 240 CPU-minutes. The ff rw run timed out there
at 30 minutes; its limit is now 60 minutes. No whole ``.ci/run`` on a clean clone was made
after these changes.

KLU on the cycle and rw decks
-----------------------------

The cycle and rw decks now use ngspice's KLU solver (``.options klu``), as the checkerboard
already did. At tt a cycle run at -40 C took 252.8 s of CPU with KLU and gave the same
trc_ns (16.308 ns) and margins as the 566.6 s run without it, and an rw run took 138.3 s
with 0 bit errors. The run without KLU shared the machine with other simulations, and on a
60 ns window of the cycle deck run side by side the gain was only 201 s to 183 s with the
same 976 time points, so the saving over a whole CI run is not yet measured. Of each cycle, rw
and energy run, the operating point takes about a quarter (122 s without KLU, 99 s with it).

The cycle bench was also tried with the sequencer in Icarus through d_cosim. Its trc_ns
moved from 16.308 to 17.140 ns at tt -40 C, because the wordline rose 0.48 ns and fell
0.55 ns later than with the sequencer in transistors, so the cycle bench keeps the
transistor sequencer.

The stress bench adds one split run at ff, about 50 s of CPU.

Extracted column
----------------

For these runs the configuration listed the column with its layout, so every bench that
instantiates it simulated the netlist that ``signoff extract`` writes (Magic, capacitance
only) in all 16 places, and the array and the offset harness lost their estimated bitline
loads. The configuration keeps the schematic column for now, because on the extracted one
the cycle bench at ss -40 C read 3 bits wrong and the offset bench gave no value.

The times below are CPU seconds of one ``signoff sim`` run, user and system of signoff, ngspice
and the post script together (about 1 s more than ngspice alone), on 2026-12-24 from 15:50 to
17:10 at a load of 3.5 to 5. The schematic runs are of the design as it stands, with the
bitline wiring as capacitors.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - solver
     - schematic
     - extracted
     - figures, schematic and extracted
   * - split
     - fs 85 C
     - default
     - 30.0 s
     - 97.0 s
     - 227.1 and 212.9 mV, 0.898 and 1.258 ns
   * - split
     - fs 85 C
     - KLU
     - 27.1 s
     - 38.9 s, 53.6 s in a second run
     - the same as with the default solver
   * - split
     - sf 85 C
     - KLU
     - 30.1 s
     - 45.0 s
     - 186.5 and 181.7 mV, 0.699 and 1.107 ns
   * - split
     - ss 85 C
     - KLU
     -
     - 47.8 s
     - 195.2 mV, 1.491 ns
   * - split
     - fs -40 C
     - KLU
     -
     - 47.8 s
     - 199.1 mV, 1.075 ns
   * - stress
     - ff
     - KLU
     -
     - 60.6 s
     - 2.294 V
   * - checkerboard, pattern 0
     - tt
     - KLU
     - 629.1 s
     - 1243.3 s
     - 0 bits wrong of 64 reads in both
   * - rw
     - tt
     - KLU
     - 236.1 s
     - 261.0 s
     - 0 bits wrong in both
   * - rw
     - ss
     - KLU
     -
     - 226.9 s
     - 0 bits wrong
   * - cycle
     - tt -40 C
     - KLU
     - 355.5 s
     - 411.5 s
     - 16.248 and 19.249 ns
   * - cycle
     - ss -40 C
     - KLU
     - 342.6 s
     - 346.9 s
     - 18.262 ns; 3 bits read wrong, no cycle time
   * - offset, 2 samples
     - tt
     - KLU
     - 24.6 s
     - 16.6 s
     - -25.5 and 11.6 mV; no value, every trial resolved low
   * - energy
     - tt
     - default
     - 142.0 s
     -
     - 5.897 pJ
   * - energy
     - tt
     - KLU
     - 107.7 s
     - 109.5 s
     - 5.898 and 13.049 pJ
   * - precharge
     - tt
     - default
     - 106.3 s
     -
     - 12.8 mV
   * - precharge
     - tt
     - KLU
     - 70.0 s
     - 128.4 s
     - 12.8 and 31.6 mV
   * - retention
     - sf 85 C
     - default
     - 26.8 s
     - 94.7 s
     - 8.02 and 8.62 us
   * - retention
     - sf 85 C
     - KLU
     - 18.5 s
     - 32.2 s
     - the same as with the default solver

KLU gave the same figures as the default solver in every pair above, to the last printed
digit for split, precharge and retention and within 0.02% for energy, so these four decks
now use it.

We ran the split deck at fs 85 C again as ngspice alone with ``rusage everything`` to see
where the time goes.

.. list-table::
   :header-rows: 1

   * - view and solver
     - equations
     - matrix entries
     - fill-in
     - time points
     - device load
     - factoring
     - total
   * - schematic, KLU
     - 7628
     - 42856
     - 9624
     - 1379
     - 12.2 s
     - 2.0 s
     - 18.0 s
   * - extracted, KLU
     - 9276
     - 59724
     - 10922
     - 1259
     - 23.2 s
     - 3.4 s
     - 32.6 s
   * - extracted, default
     - 9276
     - 59724
     - 30222
     - 1259
     - 39.5 s
     - 63.5 s
     - 120.7 s

The extracted run takes fewer time points than the schematic one, so the cost is in each
point. The drawn column holds 81 transistors against the schematic's 62, because its 16
dummies are 16 devices where the schematic has one with m = 16, and each amplifier device
is drawn as two halves. Its 438 capacitors join 70 nets in 369 distinct pairs. With the
default solver that coupling triples the fill-in, and factoring takes half the run. KLU
takes factoring back to 3.4 s, and what is left is the load of the 304 extra transistors
in the array.

The extracted checkerboard costs twice the schematic one and the split and precharge
benches 1.4 to 1.8 times. The benches that run the sequencer as transistors (rw, cycle,
energy) spend most of their time there and cost 1.0 to 1.2 times.

Cost of the configuration on the extracted column
-------------------------------------------------

Each bench's total below is its runs times the extracted CPU of one run above, at tt or at
the corner given there. The offset and conventional benches did not complete on the extracted
column (see below), so their rows are the schematic times of the first table raised by a fifth,
an estimate for one extracted column among schematic neighbours.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU a run, extracted
     - total, CPU minutes
   * - checkerboard
     - 10
     - 1243 s
     - 207
   * - cycle
     - 10
     - 412 s
     - 69
   * - offset
     - 200
     - about 16 s, estimated
     - 54
   * - rw
     - 5
     - 261 s
     - 22
   * - energy
     - 5
     - 110 s
     - 9.2
   * - precharge
     - 5
     - 128 s
     - 10.7
   * - split and stress
     - 11
     - 39 to 61 s
     - 8.9
   * - conventional
     - 40
     - about 14 s, estimated
     - 9.6
   * - retention
     - 5
     - 32 s
     - 2.7
   * - loops
     - 10
     - 12.4 s, no column
     - 2.1
   * - all
     -
     -
     - 395

With the column configuration's 13.5 minutes, CI would need about 408 CPU-minutes, 168 more
than the 240 it is given. The same sum over schematic times (from this section where it has
one, else from the first table), with KLU on the split, energy, precharge and retention decks,
is about 261 minutes, or 274 with the column configuration. The extracted checkerboard alone
takes 207 minutes, so no arrangement that runs it extracted at its ten points fits the
budget. Running only the checkerboard and split benches extracted, the rows that the
specification names as extracted, and every other bench on the schematic would need about
366 minutes, 380 with the column configuration.

The offset bench failed on the extracted column at tt in both of its two samples: every trial
within the 64 mV bracket resolved low, so no offset was measured. In the first access of the
first sample BLT stood 32 mV above BLB at sae. When sae had reached 0.3 V, UP1 had risen
150 mV and DN1 had not moved, and BLB went high. On the schematic, at the same moment of the
same access, UP1 had risen 530 mV and DN1 had fallen 140 mV, and BLT went high. VBLP stayed
within 3 mV of VDD/2 in both. In the drawn column DN1 carries 16.6 fF of wiring and UP1
12.9 fF, which the servo's schematic replica does not see and which could make the foot side
fire late. This was read from the waves and is not yet confirmed by a change.

Whole CI run
------------

``.ci/run`` on a clean clone of commit 940068d, started on 2026-12-24 at 18:37 with nothing
else on the machine, took 42 min 9 s and 18641 s of CPU (user and system of the whole run,
``/usr/bin/time -v``), that is 311 CPU-minutes against the budget of 240. The table gives each
bench's ngspice processes, their CPU time read from the process counters every 2 s. The
machine ran eight simulations at a time, so a run took up to a third longer than on an idle
machine (checkerboard 830 s against 629 s).

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU a run
     - total, CPU minutes
   * - checkerboard
     - 10
     - 830 s
     - 138.3
   * - offset
     - 200
     - 15.4 s
     - 51.2
   * - cycle, rows preloaded
     - 10
     - 162 s
     - 27.1
   * - rw
     - 5
     - 266 s
     - 22.1
   * - column (column configuration)
     - 10
     - 89 s
     - 14.8
   * - conventional
     - 40
     - 15.8 s
     - 10.6
   * - energy
     - 5
     - 124 s
     - 10.3
   * - precharge
     - 5
     - 113 s
     - 9.4
   * - split and stress
     - 13
     - 28 to 56 s
     - 6.5
   * - dead-firing fault (split)
     - 10
     - 24 s
     - 4.0
   * - loops
     - 10
     - 22 s
     - 3.6
   * - servo fault (loops)
     - 10
     - 14 s
     - 2.3
   * - retention
     - 5
     - 25 s
     - 2.1
   * - all ngspice
     - 333
     -
     - 302.5

The cycle bench now stores its two rows before power-up and holds them through reset, which
took a run from 355 s to 164 s at tt -40 C with the same trc (16.248 ns). After this run the
offset bench bisects over twice its bracket in 8 steps, 17 accesses a run in place of 15.
The CI run of commit 5476d4c (2026-12-24, 19:29), with that offset bench, took 37 min 56 s and
16597 s of CPU, 277 CPU-minutes. What was tried and is not kept: a 200 ps step limit in the offset bench took a run from 58 s
to 34 s, but moved a sample's offset by 3.3 mV (tt, 4 samples), which is more than the
bisection's resolution. The checkerboard alone takes more than half the budget, and it must
write and read all 256 cells at every corner, so the configuration stays over 240 CPU-minutes
until its deck or the macro simulates faster.

The CI run of commit 2e0448e
----------------------------

``.ci/run`` on a clean clone of commit 2e0448e, started on 2026-12-25 at 00:15, took 43 min 24 s
and 18538 s of CPU (``/usr/bin/time -v``), 309 CPU-minutes. It ended SIGNOFF FAIL only because
the early-equalise fault's patch no longer applied to the sequencer, which commit 5b3b5e3 mends
(the patched copy then gave 10056 mismatches in ``signoff sim ... logic``, 124 s of CPU). The
checkerboard now takes its clock as digital events, and the model, logic and flow benches and
two more faults are new. CPU of each bench's processes, read every 2 s (processes shorter than
that, such as the model bench's Icarus runs and Yosys, are left out):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU a run
     - total, CPU minutes
   * - checkerboard
     - 10
     - 592 s
     - 98.6
   * - offset
     - 200
     - 21.1 s
     - 70.4
   * - cycle
     - 10
     - 178 s
     - 29.7
   * - rw
     - 5
     - 322 s
     - 26.8
   * - column (column configuration)
     - 10
     - 98 s
     - 16.4
   * - conventional
     - 40
     - 16.5 s
     - 11.0
   * - energy
     - 5
     - 128 s
     - 10.7
   * - precharge
     - 5
     - 109 s
     - 9.1
   * - split and stress
     - 11
     - 38 s
     - 6.9
   * - dead-firing fault (split)
     - 10
     - 26 s
     - 4.4
   * - model bench and store fault, ngspice
     - 31
     - 8 s
     - 4.1
   * - loops
     - 10
     - 16 s
     - 2.6
   * - servo fault (loops)
     - 10
     - 15 s
     - 2.5
   * - retention
     - 5
     - 24 s
     - 2.0
   * - logic (Icarus)
     - 1
     - 114 s
     - 1.9
   * - flow (OpenROAD alone)
     - 12
     - 6 s
     - 1.1

The checkerboard's runs took 592 s at CI's load of eight simulations against 436 to 499 s at a
load of two or three, and the offset bench's 21 s against 12 to 15 s, so the whole run gained
less than the checkerboard's own halving promised. The configuration stays over 240
CPU-minutes.

Cuts after the CI run of 2e0448e
--------------------------------

Each pair below is one deck run twice as ngspice alone under ``/usr/bin/time``, with signoff's
start-up file and the deck that ``signoff sim`` wrote, on 2026-12-25 between 02:50 and 03:40,
with up to seven other runs on the machine. Figures are on the schematic unless the row says
otherwise.

.. list-table::
   :header-rows: 1

   * - change
     - bench and corner
     - CPU before and after
     - figures before and after
     - kept
   * - offset search in windows (below)
     - offset, tt, 2 samples
     - 14.7 s and about 10.5 s a run
     - 20.98 and 20.73 mV; -8.60 and -8.56 mV
     - yes
   * - the same
     - offset, tt, 40 samples (``signoff sim``)
     - 454 s for the 40 runs, 11.3 s a run at a load of six
     - mean plus three sigma 45.8 mV (``make datasheet``) and 45.2 mV; sigma 13.06 and 12.95 mV
     - yes
   * - KLU and a 100 ps step in place of the default solver at 50 ps
     - column, extracted, tt -40 C and 85 C
     - 73 and 80 s; 42 s each
     - 249.95 and 249.87 mV; 247.31 and 247.35 mV
     - yes
   * - device bypass
     - cycle, tt -40 C
     - 139 s; 122 s
     - trc 16.615 and 16.620 ns
     - no: in the CI run of 25f9975 both ff runs equalised the bitlines at 0.648 V (-40 C) and
       0.874 V (85 C) against VDD/2 = 0.99 V, and gave no trc
   * - the same
     - cycle, ss -40 C
     - not timed; 92 s
     - trc 18.670 ns in both
     - no, as above
   * - the same
     - energy, tt
     - 92 s; 73 s
     - 7.3235 and 7.3346 pJ
     - no: in the CI run of 25f9975 sf gave 5.81 pJ against 6.89 pJ without it
   * - no device bypass, the checkerboard's setting in place of its own
     - checkerboard, ff, pattern 0
     - 586 s with bypass; 800 s without
     - 0 bits wrong in both; VBLP and the bitlines before each access within 1.0 mV of each
       other, BLT - BLB at 3 and 4.5 ns into each access within 2.6 mV
     - bypass stays
   * - the same
     - precharge, tt
     - 90 s; 74 s
     - worst 0.36 and 1.23 mV; VBLP -0.90 and +1.48 mV
     - no: the levels moved by more than a millivolt
   * - the same
     - offset, tt, 2 samples
     - 18.4 s; 14.1 s
     - moved by up to 0.6 mV
     - no: at ss one sample moved 2.8 mV and the other failed to split by VDD/6
   * - 100 ps step in place of 50 ps
     - offset, tt, 2 samples
     - 18.4 s; 11.6 s
     - 0.7 to 1.0 mV from a 20 ps run, against 0.1 to 0.5 mV at 50 ps
     - no
   * - 200 ps step with trtol 1 or 3
     - offset, tt, 2 samples
     - 18.4 s; 14.4 to 17.1 s
     - up to 1.6 mV from the 50 ps run
     - no
   * - reltol 2e-3 in place of 1e-3
     - checkerboard, sf, pattern 0
     - 339 s; 246 s
     - 0 bits wrong in both, but BLT - BLB at the same moments of the reads moved by up to 14 mV
     - no
   * - itl4 30 in place of 10
     - checkerboard, tt, first 400 ns
     - 66 s; 64 s
     - the same 2742 accepted and 735 rejected time points
     - no
   * - Gear integration
     - checkerboard, tt, first 400 ns
     - 80 s, 3683 accepted and 1233 rejected points against 2742 and 735
     -
     - no

The offset search first bisects a window of plus and minus 64 mV about 0 in 7 steps, then
the second case (the neighbours at all 0s) a window of plus and minus 8 mV about the first
case's boundary in 4 steps, each to the same 1 mV as the full bracket of plus and minus 128 mV
in 8 steps; a window that the boundary lies outside is followed by the full bracket. A run
so takes 12 accesses in place of 17 where both windows hold. A trial's decision depends on the
decisions before it: at ss sample 1 the second case's window resolved low at 40.5 mV after
four low decisions, and the full bracket after it resolved high at 36 and 40 mV. The post
therefore reads the boundary from each case's last search alone, which the deck marks on a
source of its own. The column bench gained a seventh access, the held-off read behind
column_wl_split, and still takes about 47 s a run at tt against 74 to 80 s before.

The checkerboard's first 400 ns at tt spend 67% of the transient in loading devices, with
2742 accepted and 735 rejected time points (16.5 ms a point for 9064 equations) and 4 s of
operating point; parsing takes 4 s with signoff's start-up file. No tolerance that leaves its
waves in place cut its time points, so its ten runs stay the largest share.

The CI runs of commits 25f9975 and 70aa807
------------------------------------------

``.ci/run`` on a clean clone of commit 25f9975, started on 2026-12-25 at 03:51 with nothing
else on the machine, took 31 min 27 s and 13866 s of CPU (``/usr/bin/time -v``), 231.1
CPU-minutes. Its cycle bench had device bypass and gave no trc at ff, so it ended SIGNOFF FAIL
(Design failures, Device bypass in the cycle and energy decks). Commit 70aa807 takes bypass out
of the cycle and energy decks again; its run, started at 04:43, took 33 min 51 s and 14514 s
of CPU, 241.9 CPU-minutes, and ended SIGNOFF OPEN for the sign-off configuration and SIGNOFF
PASS for the column configuration. CPU of each bench's processes in the run of 70aa807, read
every 2 s (the model bench's ngspice runs are the unnamed ones):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU a run
     - total, CPU minutes
   * - checkerboard
     - 10
     - 472 s
     - 78.6
   * - offset
     - 200
     - 13.9 s
     - 46.4
   * - cycle
     - 10
     - 151 s
     - 25.2
   * - rw
     - 5
     - 253 s
     - 21.1
   * - energy
     - 5
     - 122 s
     - 10.2
   * - conventional
     - 40
     - 13.1 s
     - 8.7
   * - precharge
     - 5
     - 91 s
     - 7.6
   * - column (column configuration)
     - 10
     - 44 s
     - 7.4
   * - split, with the thin-oxide peak in its post
     - 10
     - 31 s
     - 5.1
   * - dead-firing fault (split)
     - 10
     - 27 s
     - 4.5
   * - model bench and store fault, ngspice
     - 32
     - 8 s
     - 4.3
   * - servo fault (loops)
     - 10
     - 16 s
     - 2.6
   * - early-equalise fault (logic, Icarus)
     - 1
     - 150 s
     - 2.5
   * - loops
     - 10
     - 15 s
     - 2.5
   * - logic (Icarus)
     - 1
     - 120 s
     - 2.0
   * - retention
     - 5
     - 19 s
     - 1.6
   * - flow (OpenROAD)
     - 12
     - 6 s
     - 1.2
   * - all sampled
     -
     -
     - 231.7

The rest, about 10 CPU-minutes, is the unit tests, the build, signoff's own processes and
the posts. Against the run of 2e0448e the offset bench fell from 70.4 to 46.4 CPU-minutes, the
column bench from 16.4 to 7.4, and the checkerboard from 98.6 to 78.6 with the same deck, so part
of the fall is the machine's load. The energy bench's runs at ss, ff, sf and fs printed a
stretch row only; they now run in ``make datasheet``, which leaves about 234 CPU-minutes.

The CI runs of commits bab8c42 and 37784a4
------------------------------------------

``.ci/run`` on a clean clone of commit bab8c42, started on 2026-12-25 at 05:36 with nothing
else on the machine, ended green in 42 min 9 s with 18341 s of CPU (``/usr/bin/time -v``),
305.7 CPU-minutes, against 241.9 for commit 70aa807 the hour before with the same decks but the
energy bench's four runs off tt. Every bench's run took more CPU: the checkerboard 677 s a run
over the five corners (671 s at tt) against 472 s in the run of 70aa807, and the offset 13.8 s a
run at tt and 24.6 s at ff against 13.9 s over all corners. The checkerboard deck at tt, run again
after it two at a time on the machine otherwise idle, took 563 s a run, so the machine itself was
slower, and the load of eight added a further 19%.

The offset bench's second case bisects a window about the first case's boundary. In the run of
bab8c42 the second case's boundary lay from 6.5 mV of trial below the first's (fs) to 10 mV
above it (ff), so the window of 8 mV either side missed it in 34 of 40 runs at ff, 8 at sf, 3 at
tt and ss and 2 at fs, each miss followed by the full bracket's 8 accesses (20 in all against
12). Commit 37784a4 widens that window to 16 mV either side in 5 steps, the same 1 mV: every run
now takes 13 accesses. ``signoff sim`` of the offset bench at ff (40 samples, 2026-12-25) took
619 s of CPU against 985 s for the same 40 in the CI run of bab8c42, with no run outside the
window; per sample the figure moved by 0.02 to 1.08 mV, since the bisection's path is not the
same, and mean plus three sigma stayed 48.39 mV.

``.ci/run`` on a clean clone of commit 37784a4, started at 06:55 with nothing else on the
machine, ended green in 32 min 28 s with 14322 s of CPU, 238.7 CPU-minutes: the sign-off
configuration SIGNOFF OPEN with only rows on the pending list failing, and the column
configuration SIGNOFF PASS. CPU of each bench's processes, read every 2 s:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU a run
     - total, CPU minutes
     - in the run of bab8c42
   * - checkerboard
     - 10
     - 570 s (562 s at tt, 743 s at ff)
     - 95.0
     - 112.8
   * - offset
     - 200
     - 11.3 s
     - 37.8
     - 55.8
   * - rw
     - 5
     - 309 s (552 s at ff)
     - 25.7
     - 30.3
   * - cycle
     - 10
     - 148 s
     - 24.7
     - 29.9
   * - column (column configuration)
     - 10
     - 46 s
     - 7.6
     - 3.2 (sampled in part)
   * - precharge
     - 5
     - 84 s
     - 7.0
     - 10.7
   * - conventional
     - 40
     - 10.4 s
     - 6.9
     - 10.0
   * - split, with the thin-oxide peak in its post
     - 10
     - 32 s
     - 5.3
     - 6.5
   * - dead-firing fault (split)
     - 10
     - 26 s
     - 4.3
     - 6.1
   * - servo fault (loops)
     - 10
     - 14 s
     - 2.4
     - 3.6
   * - early-equalise fault (logic, Icarus)
     - 1
     - 135 s
     - 2.3
     - 2.8
   * - loops
     - 10
     - 11 s
     - 1.9
     - 3.8
   * - logic (Icarus)
     - 1
     - 109 s
     - 1.8
     - 2.4
   * - store fault and model bench, ngspice
     - 38
     - 5.2 s
     - 3.2
     - 5.3
   * - energy, tt
     - 1
     - 84 s
     - 1.4
     - 1.9
   * - retention
     - 5
     - 16 s
     - 1.3
     - 2.5
   * - all sampled
     -
     -
     - 229.7
     - 289.1

The rest, about 9 CPU-minutes, is the unit tests, the build, the flow, signoff's own processes
and the posts. The offset bench's part of the fall is its window; the rest of the fall from the
run of bab8c42 is the machine's speed, since the other decks did not change. The run fits the
budget by 1.3 CPU-minutes, less than the machine moves it, so the item stays open.

Tried on the decks as they stand and not kept, each against the same deck on the same machine
at the same load (ngspice's own counters, ``rusage all``):

- The checkerboard's first 400 ns at tt, with ngspice's default start-up file (so two threads,
  and the figures compare only among themselves): a 2 ns step limit 183 s, 0.5 ns 174 s, against
  168 s for the 1 ns that the deck has; bridge edges of 100 ps in place of 20 ps 163 s, with 4%
  fewer time points, inside the spread of two runs of one deck. With signoff's start-up file the
  same 400 ns took 87 s, 80 s of it in the transient and 58 s of that in device loading, at 4.6
  Newton iterations a time point; parsing and subcircuit expansion took 4 s.
- The cycle deck takes 2.6 times the checkerboard's load time for each Newton iteration, since the
  sequencer runs there as its 132 kit cells in transistors (41 of them flip-flops). At ff -40 C it
  takes 10.1 iterations a time point against 5.2 at tt 85 C (311 s against 122 s for the whole
  run, with 1633 iterations in the operating point against 439). Over its first 30 ns at ff
  -40 C, rshunt = 1e12, itl4 = 20 and Gear integration took 140, 137 and 137 s against 141 s.
- Where the cycle deck's iterations go at ff -40 C, from its first 30 ns with the array taken
  out (its inputs as capacitors, the data lines as 10 kOhm to VSS) and ngspice's counters
  (2026-12-25, not a product run): the sequencer's 132 kit cells with the bench's port cells take
  10.3 Newton iterations a time point at ff -40 C, 5.3 at ff 27 C, 5.1 at ff 85 C and 4.9 at tt
  85 C, evenly over the 30 ns (8 to 16 in every 3 ns), and the port cells alone 3.5. Each of the
  28 cell types alone at ff -40 C, its inputs as pulses, takes 2.0 to 4.2, and 41 of its
  flip-flops on one clock 4.9 (4.3 at tt 85 C). abstol = 1e-10, vntol = 1e-5, reltol = 3e-3,
  chgtol = 1e-12, gmin = 1e-10 and bypass moved the sequencer's count by at most 15%. The cause
  is not found. The rw deck, whose sequencer is in transistors too, took 552 s at ff against 210
  to 276 s at the other corners in the CI run of 37784a4. The checkerboard, whose sequencer runs
  in Icarus, took 743 s at ff against 512 to 562 s, with 15% more time points at ff than at tt
  (21053 against 18364 in the run of bab8c42).

The CI run of commit 08b4f6e
----------------------------

Commit 08b4f6e runs every kit cell as its extracted layout, adds the rw run at ss -40 C
(rw_slow_cold) and includes the line driver in the decks as a level. ``.ci/run`` on a clean
clone, started on 2026-12-25 at 19:08 with nothing else on the machine, ended green in 58 min
17 s with 24324 s of CPU (``/usr/bin/time -v``), 405.4 CPU-minutes: the sign-off configuration
SIGNOFF OPEN with only rows on the pending list failing, and the column configuration SIGNOFF
PASS. CPU of each bench's processes, read every 2 s from about 10 minutes into the run, so the
runs that had ended by then are missing from the table:

.. list-table::
   :header-rows: 1

   * - bench
     - runs sampled
     - CPU a run
     - total, CPU minutes
   * - checkerboard
     - 10
     - 951 s (1026 s at tt, 1146 s at ff)
     - 158.5
   * - offset
     - 200
     - 15.9 s
     - 53.0
   * - rw
     - 5
     - 602 s (1069 s at ff, 404 s at ss -40 C)
     - 50.2
   * - cycle
     - 10
     - 275 s
     - 45.9
   * - split, with the dead-firing fault's runs
     - 20
     - 42 s
     - 14.0
   * - precharge
     - 5
     - 155 s
     - 13.0
   * - conventional
     - 40
     - 17.5 s
     - 11.7
   * - column (column configuration)
     - 10
     - 63 s
     - 10.4
   * - loops, with the servo fault's runs
     - 20
     - 27.5 s
     - 9.2
   * - all sampled
     -
     -
     - 385.5

The checkerboard deck at tt took 1026 s a run here against 562 s in the CI run of 37784a4. To
part the design's share from the machine's, the decks of this commit and of commit d3a7434
(the decks of 6289068, plain cell netlists) ran side by side on the same machine an hour later,
each as ``signoff sim`` with six to eight simulations on the machine:

.. list-table::
   :header-rows: 1

   * - bench, tt
     - plain cells (d3a7434)
     - extracted cells (08b4f6e)
     - change
   * - cycle, 27 C
     - 144 s
     - 166 s
     - +15%
   * - precharge
     - 105 s
     - 131 s
     - +24%
   * - rw
     - 259 s
     - 330 s a run (two runs)
     - +27%
   * - checkerboard, both patterns
     - 990 s
     - 1128 s
     - +14%
   * - offset, 6 samples
     - 101 s
     - 104 s
     - +3%

So the extracted cells cost a tenth to a quarter more CPU a run, and the rest of the rise from
238.7 CPU-minutes is the machine: the same checkerboard deck took 560 s a run side by side and
1026 s in the CI run. ``.ci/run`` on a clean clone of commit e2770e2, whose decks are those of
08b4f6e, started at 20:42 with nothing else on the machine and ended green in 41 min 59 s with
17254 s of CPU, 287.6 CPU-minutes, with every figure the same as in the run of 08b4f6e. With the line driver's cells extracted, KLU in the offset harness took 33
Newton iterations a time point over the first 30 ns of a tt sample against 4 without KLU, and
one sample ran past 12 minutes of CPU. ``cshunt = 1e-18`` on that deck (an attofarad from every
node to ground) brings it back to 4; ``rshunt = 1e12`` did the same, and ``gmin`` and ``abstol``
did not. The checkerboard's first 300 ns at fs took 12647 Newton iterations over 2609 time
points with KLU, so that deck does not need it.

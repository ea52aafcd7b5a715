Run times
=========

Every bench runs as one ngspice process on one thread (``set num_threads=1``). The times
below are CPU seconds of that process (user and system), taken with ``/usr/bin/time -v`` or
read from the process's counters every 5 s, on the schematic. The machine (8 cores) was shared
with other simulations throughout, at a load of about 8, and the same deck with the same time
points took 119 s in one run and 148 s in another, so each figure is good to about a quarter.

CPU time of the configuration
-----------------------------

A bench runs once for every corner, every value of its rows' ``at`` and every mismatch sample
that its rows ask for. Rows that read the same figure at the same point share the run. The
total is the runs times the CPU time of one run at tt.

.. list-table::
   :header-rows: 1

   * - bench
     - rows that run it
     - runs
     - CPU a run at tt
     - total, CPU minutes
     - where the time of one run comes from
   * - checkerboard
     - checkerboard
     - 5 corners x 2 patterns = 10
     - TT_CB s (fs: 997 s and 989 s)
     - CB_TOTAL
     - checkerboard, tt and fs, both patterns
   * - offset
     - offset, offset_sigma_sdsa
     - 5 corners x 40 samples = 200
     - OFFSET s
     - OFFSET_TOTAL
     - offset, tt, one sample
   * - conventional
     - offset_sigma_conventional
     - 40 samples at tt = 40
     - CONV s
     - CONV_TOTAL
     - conventional, tt, one sample
   * - loops
     - loop_stability, loop_startup
     - 5 corners x 2 temperatures = 10
     - LOOPS s
     - LOOPS_TOTAL
     - loops, tt, 85 C
   * - rw
     - rw_typical, rw_every_corner
     - 5
     - RW s
     - RW_TOTAL
     - rw, tt
   * - cycle
     - cycle_time
     - 5 corners x 2 temperatures = 10
     - CYCLE s
     - CYCLE_TOTAL
     - cycle, tt, -40 C
   * - energy
     - energy, energy_every_corner
     - 5
     - 174 s
     - 14.5
     - energy, tt
   * - split
     - bitline_signal, wl_split
     - 5 corners x 2 temperatures = 10
     - 42 s and 52 s (67 s at fs -40 C)
     - 9.1
     - split, every corner and temperature
   * - precharge
     - precharge_settled
     - 5
     - 134 s
     - 11.2
     - precharge, tt
   * - retention
     - retention
     - 5 corners at 85 C = 5
     - 25 s (29 s at sf)
     - 2.2
     - retention, every corner
   * - all
     -
     - ALL_RUNS
     -
     - ALL_TOTAL
     -

The model_split row has no bench yet, and the sequencer's logic and flow rows run no SPICE.

Checkerboard
------------

The checkerboard is the one bench of the whole circuit that runs the sequencer as its
synthesised netlist in Icarus through d_cosim, every output buffered by kit cells as
transistors. With the sequencer as transistors, the first 300 ns at tt took 925 s, 3.08 s
for each nanosecond, so that one run of 2595 ns would take over two hours.

Each corner makes two runs. The deck gets ``.param pattern`` = 0 (the checkerboard written over
all 256 cells and read back) or 1 (its inverse), and one stimulus file drives either sequence,
its levels chosen by the parameter. Each run is 128 accesses, 2595 ns of simulated time.

These settings were tried on the first 300 ns at tt, with the amplifier as it was before the
servo and every dummy a device of its own:

.. list-table::
   :header-rows: 1

   * - setting
     - time points
     - CPU
   * - 100 ps step (the step also limits the largest time step)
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
   * - 1 ns step, device bypass (``.options bypass=1``)
     - 4325
     - 105 s, of which 65 s of device loading against 97 s without bypass

The clock's edges every 1.25 ns still set the time steps, so a step limit beyond 1 ns gains
nothing. The deck now runs with the 1 ns step and device bypass. Dropping event-node storage
(``esave none``) gave the same time points and no gain. The deck saves only CLK, DVALID and
DOUT.

Whole runs at 2595 ns, each with no bit error:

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
     - TT_P0
     - TT_P1

The servoed amplifier adds seven devices to every column, which costs more than folding the
dummies saves.

Other benches
-------------

The split and retention decks run at a 100 ps step. At 20 ps the split bench took 143 s at
tt 85 C and gave 371.5 mV and 0.610 ns, against 46 s, 371.2 mV and 0.619 ns at 100 ps. The
retention bench first swept the store of its leakage cell as an operating point of the whole
array, with gmin stepping at every point, which took 174 to 388 s a corner. It now holds 18
copies of the access device on a grid around VSS and VDD through the transient, at 25 to 29 s.

Column bench
------------

One run of the column bench at tt and 85 C, on the extracted column, took 91 s of CPU on
one thread (ngspice alone, 2026-12-24). The ``signoff run signoff/column.toml`` of
2026-12-24 started at 06:48, with its ten bench runs, DRC, LVS, extraction and planted
fault, took 7 min 1 s of wall time with two runs at a time, and 13 min 32 s of CPU.

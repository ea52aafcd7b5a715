Run times
=========

Times are wall-clock on this machine (8 cores), with one thread for each ngspice run
(``set num_threads=1``). Each line names what was run.

Checkerboard with the transistor sequencer
------------------------------------------

The checkerboard bench writes all 256 cells and reads them back, then the inverse: 5155 ns
of simulated time. With the sequencer as its synthesised sky130_fd_sc_hd cells in
transistors, on one thread at tt, the first 300 ns took 925 s (15 min 25 s), 3.08 s for
each nanosecond. The whole run was not made; at that rate it would take about 4.4 hours
for one corner, over the 10 minutes that a CI bench may take. The figure is extrapolated
from the 300 ns run and not measured in full.

The checkerboard bench therefore takes the specification's fallback for this row: the
sequencer runs as its synthesised netlist in Icarus through d_cosim, and every output
passes through a kit buffer as transistors before it reaches the array.

Checkerboard with the sequencer in d_cosim
------------------------------------------

In the full signoff run of 2026-12-23, with eight runs sharing the eight cores, the tt
checkerboard run took 33 min 23 s (23:24:50 to 23:58:13), and the other corners 31 to 35
minutes. In the same run the rw bench, with the transistor sequencer over its 12 accesses,
took 7 min 30 s at tt. The bench's time-out is raised to 100 minutes for this reason.

Whole CI run
------------

The full ``signoff run signoff/sukdrive.toml`` of 2026-12-23 took 2999 s (50 min) on the
eight cores, over the 30 minutes that CI aims at. Five checkerboard runs of about 33
minutes each and the 200 offset runs (40 samples at five corners, about 1.5 minutes each
at tt) take most of it. The CI run of 2026-12-24 on a clean clone (``.ci/run``: build, unit
tests and the same signoff run) took 3328 s (55 min) in ``make test``.

Column bench
------------

One run of the column bench at tt and 85 C, on the extracted column, took 91 s of CPU on
one thread (ngspice alone, 2026-12-24). The ``signoff run signoff/column.toml`` of
2026-12-24 started at 06:48, with its ten bench runs, DRC, LVS, extraction and planted
fault, took 7 min 1 s of wall time with two runs at a time, and 13 min 32 s of CPU.

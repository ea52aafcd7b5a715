Crossings
=========

Before the corners count as closed, each block's shortest bench is run once, outside CI, at
the crossings of the ranges that the locked corners leave out. We used the loops bench for
the servo and the split bench for the cells, wordline driver, precharge and amplifier. Both
ran on the schematic with the bitline wiring of the drawn column, on 2026-12-24 from 07:14,
and each command left its runs in the named folder under ``build/signoff``.

Slow and cold (ss at -40 C and 1.62 V) and the skews at their other temperature (sf at
-40 C, fs at 85 C) need no run of their own, since the split, cycle, loops and signal rows
already run at -40 C and 85 C at every corner.

.. list-table::
   :header-rows: 1

   * - crossing
     - command
     - figures
     - verdict
   * - fast and hot at low supply: ff, 85 C, VDD 1.62 V, VPP 3.0 V
     - ``signoff sim signoff/sukdrive.toml loops --corner ff --at vdd=1.62 --at temp=85``
       and ``split`` with ``--at vpp=3.0`` as well
     - phase margin 87.9 deg, start-up 3.8 mV; signal 192 mV, wordline to split 0.62 ns
     - works, every row met
   * - slow at high supply: ss, VDD 1.98 V, VPP 3.6 V, -40 C and 85 C
     - ``signoff sim signoff/sukdrive.toml loops --corner ss --at vdd=1.98`` and ``split``
       with ``--at vpp=3.6`` as well
     - phase margin 80.8 and 82.8 deg, start-up 0.7 and 0.8 mV; signal 210 and 264 mV,
       wordline to split 0.58 and 0.82 ns
     - works, every row met

Not run: the passives against the transistors (high passives with fast devices, low with
slow). Those pairings are not corners of the configuration, and ``signoff sim`` takes only
its corners, so they stay on the pending list as ``crossing_passives``.

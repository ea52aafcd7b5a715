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

The passives against the transistors are not corners of the sign-off configuration, so
benches/crossings.toml adds them as two corners of its own on top of it: fast devices with
high resistors and capacitors (ff_passives_high, 1.98 V, VPP 3.6 V) and slow devices with low
ones (ss_passives_low, 1.62 V, VPP 3.0 V). Both benches ran there at -40 C and 85 C, on the
schematic with the drawn column's bitline wiring, on 2026-12-24 from 11:10, with
``signoff sim benches/crossings.toml loops split --corner ff_passives_high,ss_passives_low``
(runs in ``build/signoff/cross_passives``).

.. list-table::
   :header-rows: 1

   * - crossing
     - phase margin
     - start-up
     - signal
     - wordline to split
   * - ff_passives_high, -40 C
     - 81.1 deg
     - 0.9 mV
     - 255.8 mV
     - 0.45 ns
   * - ff_passives_high, 85 C
     - 85.0 deg
     - 5.7 mV
     - 206.2 mV
     - 0.60 ns
   * - ss_passives_low, -40 C
     - 82.7 deg
     - 0.8 mV
     - 186.8 mV
     - 0.65 ns
   * - ss_passives_low, 85 C
     - 85.6 deg
     - 1.0 mV
     - 144.8 mV
     - 0.86 ns

The servo works at both. The slow devices with a low MIM capacitance at 85 C give 144.8 mV of
signal, under the 150 mV of bitline_signal, because the store shrinks with the capacitor
corner while the bitline's junctions do not. The locked corners have since met bitline_signal (190.7 mV at worst, CI run of 2e0448e),
but this crossing has not been run again on the design as it stands, so it stands on the
pending list as crossing_ss_passives_low.

Crossings
=========

Before the corners count as closed, each block's shortest bench is run once, outside CI, at
the crossings of the ranges that the locked corners leave out. We used the loops bench for
the servo and the split bench for the cells, wordline driver, precharge and amplifier. Both
ran on the schematic with the bitline wiring of the drawn column, on 2026-12-24 from 07:14,
and each command left its runs in the named folder under ``build/signoff``.

The skews at their other temperature (sf at -40 C, fs at 85 C) need no run of their own,
since the split, cycle, loops and signal rows run at -40 C and 85 C at every corner. Slow and
cold (ss at -40 C and 1.62 V) is the slowest point of the sequencer and of the array's kit
cells. The cycle and read_data_margin rows run there, and the project row rw_slow_cold runs
the rw bench there, all with every kit cell extracted. With the kit's plain cell netlists
these benches passed there while the sequencer missed timing (Design failures, Sequencer
timing with the cells' own parasitics).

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
schematic with the drawn column's bitline wiring, with
``signoff sim benches/crossings.toml split loops --corner ss_passives_low,ff_passives_high``.
The first run was on 2026-12-24 from 11:10, on the design before the sense lines were redrawn
and the eq line driver changed; the second on 2026-12-25 at 03:25, on the design of commit
8935773.

.. list-table::
   :header-rows: 1

   * - crossing
     - phase margin
     - start-up
     - signal
     - wordline to split
   * - ff_passives_high, -40 C
     - 58.5 deg (81.1 deg in the first run)
     - 1.3 mV (0.9 mV)
     - 299.2 mV (255.8 mV)
     - 0.46 ns (0.45 ns)
   * - ff_passives_high, 85 C
     - 57.1 deg (85.0 deg)
     - 2.4 mV (5.7 mV)
     - 291.3 mV (206.2 mV)
     - 0.59 ns (0.60 ns)
   * - ss_passives_low, -40 C
     - 56.3 deg (82.7 deg)
     - 0.7 mV (0.8 mV)
     - 190.4 mV (186.8 mV)
     - 0.64 ns (0.65 ns)
   * - ss_passives_low, 85 C
     - 55.6 deg (85.6 deg)
     - 0.5 mV (1.0 mV)
     - 186.9 mV (144.8 mV)
     - 0.86 ns (0.86 ns)

The second run's phase margin is that of the VBLP buffer's loop, which came into the design
after the first run; the servo's own margin there is 81.0 to 86.1 deg, and the first run's
figures are the servo's alone. Every row is met at both crossings. In the first run the slow
devices with a low MIM capacitance at 85 C gave 144.8 mV, under the 150 mV of bitline_signal,
because the store shrinks with the capacitor corner while the bitline's junctions do not; on
the design as it stands the same crossing gives 186.9 mV.

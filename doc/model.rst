Array model
===========

``model/array_model.sv`` is a real-number SystemVerilog model of the 16 x 16 array for Icarus
(``iverilog -g2012``). Each column holds BLT with its 16 cells, BLB with the dummies as
capacitance, the precharge to VBLP, the split-driving-line amplifier and its column I/O, and
the 4:1 column mux joins them to the data lines. Every store, bitline and wordline is a real
variable, and the model steps every column together (see Stepping). Its parameters are not fixed in the
source. The ``model`` bench extracts them at each corner from block runs of our own and
passes them in as parameter overrides.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``wl_sel[15:0]``
     - input
     - row select, as the sequencer drives the wordline drivers
   * - ``eq``
     - input
     - equalise, before the line driver
   * - ``sae``
     - input
     - fires the first inverters, and the second ones a lead later
   * - ``csel[3:0]``, ``wen``, ``wdata[3:0]``
     - input
     - column select, write enable and write data, bit b of word c in column 4b+c
   * - ``dl[3:0]``
     - output
     - the selected column's BLT against VDD/2, held between reads

Equations
---------

- The wordline ramps at constant current from its select to half of VPP, then settles to VPP
  as an RC. It falls after the level shifter's delay, as a ramp.
- Each open cell shares its store with BLT through its access device. The device is a
  square law in triode and saturation with the bulk-charge factor, with the body effect of
  its low side and mobility falling with overdrive, so a stored 1 stops short of VDD where
  VPP leaves too little overdrive. The gate couples into the store and the bitline, through
  its overlaps while off and its channel while on.
- BLT and BLB are two capacitances coupled by the pair capacitance.
- The equaliser and the links to VBLP are resistances that close once the line driver has
  passed eq. As eq falls, their channel charge goes into both bitlines, and the cancellers
  take most of it back as eq_b rises.
- From sae, the first inverter moves BLB at its gain over the lead against BLT's distance
  from the servoed threshold. From sae2 both inverters regenerate with the latch time
  constant up to the rails, and the open cell restores through its access device.
- The write driver pulls one bitline of each selected column to VSS through its resistance.
- A closed cell leaks linearly in its own level between its leakage at 0 V and at VDD, and
  the leakage doubles every ``LEAKAGE_DOUBLING`` degrees. It is applied in closed form when
  the row next opens, so an idle row costs nothing a step.

Parameters
----------

The ``model`` bench (``scripts/model_bench.py``) runs four decks through the corner's header
and netlist, one ngspice process at a time.

.. list-table::
   :header-rows: 1

   * - deck
     - circuit
     - parameters
   * - ``model_access``
     - bitcells with 50 mV across the access device, low side at 0, VDD/2 and 0.7 VDD, gate
       swept to VPP
     - access resistance at VPP, threshold, body effect and surface potential, mobility
       degradation
   * - ``model_blocks``
     - bitcells at 1 MHz, on and off, gate to bitline and store
     - store capacitance, gate coupling off and on
   * -
     - bitcells with the wordline low and the store held at 0 and at VDD, at the corner and
       30 C hotter
     - leakage at 0 V and at VDD, temperature per doubling
   * -
     - precharge with its bitlines held apart and together, and a third on the line
       driver's eq lines with its bitlines held
     - equaliser and link resistance, release and canceller charge and their windows
   * -
     - both inverters on the servo's bias, input tied to output, and with the output held
       and the input 10 mV either side of VDD/2
     - first and second offset, first gain over the lead, latch time constant
   * -
     - column I/O writing a 0 into bitlines held at VDD/2
     - write resistance
   * -
     - a wordline driver with 16 cells, and the line driver and lead delay with one
       amplifier and 15 as loads, fed by kit buffers
     - wordline delay, ramp, settling and fall, lead, the equaliser line's delays
   * - ``model_bitline``
     - the array with every control low, bitlines of column 0 held at VDD/2, 1 MHz into BLT
       and a quarter period later into BLB
     - BLT and BLB capacitance and their coupling
   * - ``model_split``
     - the array on the split bench's method: word 0 of row 3 written to 0101, then read
       with the amplifier held off
     - the transistors' wordline-to-split time

The model then runs ``model/split_bench.sv``, the same two accesses on the same schedule, and
``measure/model.py`` takes the wordline-to-split time of both with the split bench's own
code. The figure is the model's larger time of a stored 0 and a stored 1 against that of the
transistors.

These are the parameters at the five corners (``signoff sim signoff/sukdrive.toml model``,
schematic, 2026-12-24, commit 16986bb).

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss
     - ff
     - sf
     - fs
   * - store capacitance (fF)
     - 26.2
     - 30.7
     - 22.2
     - 22.2
     - 30.7
   * - BLT capacitance (fF)
     - 59.3
     - 61.1
     - 58.0
     - 58.4
     - 60.6
   * - pair capacitance (fF)
     - 5.07
     - 4.81
     - 5.14
     - 4.68
     - 5.10
   * - access resistance at VPP (kOhm)
     - 4.47
     - 6.43
     - 3.16
     - 5.43
     - 4.05
   * - access threshold at 0 V (V)
     - 0.80
     - 0.79
     - 0.82
     - 0.58
     - 1.03
   * - body effect (V^0.5)
     - 0.45
     - 0.48
     - 0.41
     - 0.46
     - 0.43
   * - wordline 10% to 90% (ps)
     - 345
     - 460
     - 254
     - 454
     - 313
   * - leakage at 0 V (A)
     - 1.3e-12
     - 8.3e-12
     - 3.5e-14
     - 1.9e-10
     - 2.8e-16
   * - leakage at VDD (A)
     - -1.8e-12
     - -1.7e-12
     - -2.0e-12
     - -1.7e-12
     - -1.6e-12
   * - lead (ns)
     - 1.18
     - 1.51
     - 1.01
     - 1.25
     - 1.61
   * - first gain over the lead
     - 1.05
     - 1.11
     - 1.20
     - 0.67
     - 2.82
   * - latch time constant (ns)
     - 1.16
     - 1.41
     - 0.86
     - 1.94
     - 0.58

Note that the leakage at VDD is ngspice's gmin of 1 pS across the store at every corner, and
at ff and fs (-40 C) the leakage at 0 V is near that floor too. A retention record made with
the model at the cold corners therefore reads the simulator's floor, not the device.

Results
-------

Wordline to split, the same runs:

.. list-table::
   :header-rows: 1

   * - corner
     - transistors, 1 / 0
     - model, 1 / 0
     - model.split_error_pct
   * - tt
     - 0.629 / 0.551 ns
     - 0.622 / 0.534 ns
     - -1.13
   * - ss
     - 1.007 / 0.827 ns
     - 1.031 / 0.807 ns
     - +2.43
   * - ff
     - 0.388 / 0.363 ns
     - 0.377 / 0.371 ns
     - -2.87
   * - sf
     - 0.696 / 0.647 ns
     - 0.682 / 0.652 ns
     - -2.04
   * - fs
     - 0.719 / 0.555 ns
     - 0.732 / 0.534 ns
     - +1.82

With the equaliser line as drawn now (196 fF, a nand4b_4 into an inv_12), the CI run of commit
2e0448e (2026-12-25) gave -0.79% at tt, +2.14% at ss, -4.74% at ff, -1.87% at sf and +2.13% at
fs. A buf_8 on that line in between made the transistors' eq fall late and the model 18.9% slow
at ff (Design failures, Equaliser line late after the redraw).

The first model (commit bc5dbfc, ``signoff sim`` at the
five corners) had a square law without the bulk-charge factor and no release charge. It met
the stored 1 within 3%, but was 8 to 10% fast on the stored 0 at every corner, because BLB
follows the equaliser's release down and the cancellers bring it back only as eq_b rises,
0.45 ns after the wordline's 10% point at tt (``model_split`` deck, tt, schematic). With both
added, each stored value is within 4% at every corner.

The step is the ``STEP`` parameter. With the tt parameters of the runs above, the model's
split bench gave -1.13% at 2 ps in 5.4 s of CPU, -1.98% at 10 ps in 1.1 s and -4.55% at 20 ps
in 0.8 s.

A corner takes 32 to 43 s of CPU in the runs above, all on one thread. In separate runs at
tt the ``model_split`` deck took 24 s, ``model_bitline`` 9 s (the array's operating point),
``model_blocks`` 7 s and the Icarus run 6 s.

Stepping
--------

The model first stepped every column at ``STEP`` throughout, about 2.7 s of CPU an access at
2 ps, which is far too slow for a logic bench of 10,000 accesses. It now steps at ``STEP`` only
through ``FINE_WINDOW`` after a wordline's select or eq falls (the charge sharing, the release
and the cancellers) and while a wordline falls. Elsewhere it takes whole multiples of ``STEP``
up to ``COARSE_STEP``. Every step still lands on the ``STEP`` grid, and a coarse step stops at
the last grid point before the lead, the equaliser's delays or the start of a wordline's fall,
so those edges are seen at the same step as with ``STEP`` throughout. Any input change ends
a step at once. Once the array is equalised with nothing driven and every bitline is within
``SETTLED`` of VBLP, the model waits for the next input change.

A coarse step can be longer than the equaliser's time constant, about 50 ps, where Euler would
overshoot. Every step longer than ``STEP`` therefore takes the equaliser and links in closed
form, from the two eigenvalues of the coupled pair. The transfer through an access device is
also limited to what brings store and bitline level. At the fine step this limit is not reached.

The write driver acts after a step's other charges, as the RC decay of its bitline, with the
pair coupling's share on the other bitline. It first took the same step's levels as the latch,
limited to the charge on its bitline, and a coarse step then stalled it. At 1.25 ns the latch
put back 1.15 V on BLT each step, more than the pull could take, and a 0 written over a stored
1 left the store at 1.31 V (records bench, March C-, tt 85 C parameters). The ``model`` bench at
tt gave the same column times before and after the change (see Records on the array model).

The defaults are a 2 ps fine step, 20 ps coarse steps and a 2 ns window. With the model's own
default parameters the split bench gave 648.062 ps for the stored 1 before the change and
648.067 ps after it, in 0.8 to 1.3 s of CPU in place of 5.4 s (Icarus alone, 2026-12-24). The
``model`` bench still gives -1.13% at tt, +2.43% at ss and -2.87% at ff (``signoff sim``,
commit faf7a97), the figures of the table above.

The logic bench runs the model at 50 ps fine steps, coarse steps of up to 1.25 ns and a 0.8 ns
window, all on the clock's half periods. There an access costs about 45 steps and 9 ms of CPU
(90.6 and 96.0 s of Icarus for 10430 accesses in two runs).

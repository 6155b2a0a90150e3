SPRY-QUADRATURE datasheet
=========================

SPRY-QUADRATURE is a trimmed 2 MHz quadrature sine oscillator hard macro for
IHP SG13G2. It runs from one 3.3 V supply (3.0 to 3.6 V) between -40 and
125 C, built from sg13_hv devices, and gives two differential outputs, I and
Q, with Q leading I by 90 deg. It is meant to feed the coil driver and the
synchronous I/Q demodulator of an inductive position sensor, so its main
figure is the phase error between I and Q, at most 2 deg at every corner with
the drawn core.

Two integrators form the loop. A CG-CFDOBA with C1 is the lossless
integrator, and a CG-BCVA with C2 is the second one, whose load R1 is
cancelled by the negative conductance that its voltage gain A2 makes through
R3. Both elements take the same current gain B from a 5-bit DAC, so the
frequency is linear in B and therefore in the code::

    f0 = sqrt(B1 B2 / (R1' R2' C1' C2')) / 2 pi      B = (50 + code) / 66 x B(16)

An AGC compares a four-follower rectifier of the outputs with a replica of
itself and drives A2 until the loss at z2 is cancelled, which holds the
amplitude near 400 mVpp differential without mismatch. Device mismatch moves
it outside 360 to 440 mVpp in whole-circuit mismatch samples, and in some of
them the envelope has not settled within the 100 us run. The trim search, a
small block of 1.2 V logic, counts the oscillator's periods against a
reference clock and sets the code that brings the frequency nearest 2 MHz.

Block diagram
-------------

::

           +------------ R1 <--------------- z2 <--+
           v                                        |
      p1 - cfdoba - z1 (C1) -> outip, outin ---> R2 -> p2 - bcva - z2 (C2) -> outqp, outqn
                                                           ^      |
                                                           +- R3 <+-- w2 = A2 v(z2)

      iref -> bias -> iset = vref/Rset         code -> dac -> B of both elements
      vref -> refgen -> vcm, vcm +/- d         outip outin outqp outqn -> agc -> vctl -> A2

      outip, outin -> squarer -> down-shifter -> ckosc -> trim_search (vddd) -> code
                                                           clk, start, load, code_in
      code (vddd) -> up-shifters -> code (vdd) -> dac

The analog macro is ``quadrature`` (circuits/quadrature.spice). The trimmed
macro ``quadtrim`` (circuits/quadtrim.spice) adds the squarer and the level
shifters, and ``trim_search`` (rtl/trim_search.sv) is the logic on the kit's
sg13g2 standard cells.

Ports
-----

The analog macro ``quadrature`` has these ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 3.3 V (3.0 to 3.6 V), 0 V
     - analog supply; vss is the substrate
   * - en
     - input
     - 3.3 V CMOS
     - enable; hold low while vdd rises, its rising edge starts the oscillator
   * - code4 to code0
     - input
     - 3.3 V CMOS
     - trim code, binary, 16 is the mid code
   * - iref
     - input
     - 10 uA into the pin
     - reference current for the DAC and every bias
   * - vref
     - input
     - 1.2 V, gate load only
     - amplitude reference
   * - outip, outin
     - output
     - vcm +/- 100 mV
     - I pair
   * - outqp, outqn
     - output
     - vcm +/- 100 mV
     - Q pair, leading I by 90 deg
   * - vcm
     - output
     - 1.35 V, gate loads only
     - common mode for the next stage

The trimmed macro ``quadtrim`` has the same analog ports, and in place of
code4 to code0 it adds these.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vddd
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - supply of the level shifters' low side and of the trim-search logic
   * - ckosc
     - output
     - vddd CMOS
     - the I output squared, to the trim search's osc input
   * - codel4 to codel0
     - input
     - vddd CMOS
     - trim code from the trim search, shifted up to vdd inside the macro

The trim-search logic ``trim_search`` runs on vddd.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - reference clock, 16 MHz
   * - rst_n
     - input
     - reset, active low, asserted asynchronously and released on clk
   * - osc
     - input
     - ckosc of the macro, asynchronous to clk
   * - start
     - input
     - a search begins on its rising edge
   * - load, code_in[4:0]
     - input
     - load a code without a search
   * - code[4:0]
     - output
     - trim code to codel4 to codel0, 16 after reset
   * - busy, done, fault
     - output
     - a search runs; the search has finished and code holds its result;
       the oscillator gave no usable edges

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 125
     - C
   * - iref, into the pin
     -
     - 10
     -
     - uA
   * - vref
     -
     - 1.2
     -
     - V
   * - load on each output, to vss
     -
     -
     - 2
     - pF
   * - load across each output pair
     - 40
     -
     -
     - kOhm
   * - clk of the trim search
     -
     - 16
     -
     - MHz

The outputs are specified into 2 pF on each pin and 40 kOhm across each
pair, which the benches use as the next stage. vcm and vref drive and take
gate loads only, because a signal current on vcm moves integrator 1's gain.
en and the code pins are driven in the benches through 1 kOhm with 2 ns
edges.

Electrical characteristics
--------------------------

The table gives each row of the specification and of the project's own
sign-off configuration, as least, typical (tt) and greatest value over the
three sign-off corners: tt (27 C, 3.3 V, typical models), slow (ss with worst
passives, -40 C, 3.0 V, vddd 1.08 V) and fast (ff with best passives, 125 C,
3.6 V, vddd 1.32 V). Rows with mismatch samples give the least and greatest
sample over the three corners and the mean at tt. The drift row is held at
-40 and 125 C and 3.0 and 3.6 V at each corner, so it has no typical value.
"extracted" marks the whole circuit with the drawn core from its extracted
netlist and the other blocks as schematics, "schematic" a block bench, and
"model" the Verilog-A loop. The figures come from the run named in the
table's first line.

.. include:: datasheet_values.rst

The phase error and the frequency are given at code 16, where the osc row
runs. The one-step trim and the trim search move the code, and the rows
marked trimmed give the figures at the code that the trim picks.

These figures are reported and not limited:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Source and run
   * - I/Q amplitude ratio, 30 mismatch samples (integ)
     - 1.089 to 1.129
     - 1.073 to 1.124 (29 samples)
     - 1.105 to 1.139
     - extracted, CI run of fac4298
   * - DC offset of the I / Q pair (osc)
     - -1.38 / 1.19 mV
     - -1.26 / 1.02 mV
     - -1.82 / 1.37 mV
     - extracted, CI run of fac4298
   * - open-loop spot noise at 2 MHz, I / Q (pn)
     - 792 / 482 nV/rtHz
     - 623 / 373 nV/rtHz
     - 972 / 581 nV/rtHz
     - extracted, CI run of fac4298
   * - phase noise at 100 kHz, Leeson estimate with Q = 1 (pn)
     - -88.0 dBc/Hz
     - -90.1 dBc/Hz
     - -86.2 dBc/Hz
     - extracted, estimate from .noise, CI run of fac4298
   * - peak envelope over its final value (osc)
     - 1.98
     - 1.57
     - 2.12
     - extracted, CI run of fac4298
   * - lowest envelope after the peak over its final value (osc)
     - 1.00
     - 0.29
     - 0.98
     - extracted, CI run of fac4298
   * - frequency at code 16, model / transistors (model)
     - 1.949 / 1.959 MHz
     - 1.732 / 1.743 MHz
     - 2.176 / 2.189 MHz
     - model and extracted, CI run of fac4298
   * - untrimmed frequency at code 16, 27 C, 3.3 V, over tt, ss, ff, sf and fs with typ, wcs and bcs passives
     - 1.748 to 2.235 MHz
     - 
     - 
     - extracted, make spread (README)
   * - code and error of the trim search on transistors
     - code 17, -0.20 %
     - not run
     - not run
     - extracted, make search (doc/notes/trim_io.md)
   * - squarer supply current at 2 MHz
     - 5.85 uA
     - 5.11 uA
     - 6.83 uA
     - schematic, trimio bench (doc/notes/trim_io.md)


Trim
----

The frequency at a code follows f(code) = f16 (50 + code) / 66, where f16 is
the frequency at the mid code 16. One code moves the frequency by f16 / 66,
1.2 to 1.9 % of 2 MHz over the process spread, and codes 0 to 31 reach 0.76
to 1.23 times f16. Two ways of setting the code are provided.

One-step trim
~~~~~~~~~~~~~

Measure the frequency at code 16 with the oscillator settled (at least 30 us
after en rises, at 27 C and 3.3 V), compute

::

    code = round(66 x 2 MHz / f16) - 50, clamped to 0 to 31

apply it, and measure once more to confirm. This is the procedure of the trim
and drift rows (oscillator/trim.py), and it is what a production tester does
through the code pins of ``quadrature``, or through load and code_in of the
trim search.

On-chip trim search
~~~~~~~~~~~~~~~~~~~

The trim search finds the code nearest 2 MHz without a tester. Its reference
is clk, 16 MHz, so the frequency accuracy of the trim is that of clk.

1. Raise en, and at least 30 us later give start a rising edge (at least two
   clk cycles high). busy rises and code goes to 16.
2. The search counts clk cycles over 32 oscillator periods at each trial
   code, after 4 periods of settling. A count of 256 is exactly 2 MHz. A
   binary search over bits 4 to 0 gives the code c with the last count at or
   above 256, and then c and c + 1 are counted again and the one nearer 256
   is kept.
3. done rises and code holds the result until the next start, load or reset.

A search takes 118 to 140 us. Every count is checked: osc must change level
in two successive clk samples, each period must lie within 2 clk cycles of the
one before, every count must lie between 150 and 450, and each recount must
agree with its first count. A failed check restarts the search once from code
16, and a second one ends it with fault high, done low and code 16. A stopped
or noisy oscillator gives fault within 20 us.

The error of the code that the search picks is at most half a code step plus
the count's quantisation, 1.41 % at tt and 1.68 % at f16 = 2.5 MHz with the
measured B law (doc/notes/trim_search.md). The drift with the code held (up
to 2.2 % over temperature and supply) adds to it.

Typical performance
-------------------

.. figure:: freq_code.png

   Frequency against code at tt, from the Verilog-A model with B of both
   integrators measured at each code on the extracted core, and three
   whole-circuit runs on transistors at codes 0, 16 and 31 (``make
   model-codes`` of 2f81425, doc/notes/model.md). The frequency bends from
   the linear law by +0.65 % at code 0 and -0.70 % at code 31 in the model
   (+0.57 and -0.57 % on transistors), because the cells' delays grow with
   frequency.

.. figure:: freq_temp.png

   Frequency against temperature at tt and 3.3 V with the code held (code 18
   from the model's one-step trim at 27 C), from the model, and whole-circuit
   runs on transistors at -40, 27 and 125 C (``make model-temp``). The model
   falls 1.97 % from -40 to 125 C and the transistors 2.25 %.

.. figure:: osc_tt.png

   Start-up from the enable edge and the steady state at tt, whole circuit
   with the extracted core (the osc run at tt of the CI run of fac4298, drawn
   by scripts/plot_osc.py). The envelope peaks at 1.98 times its final value
   as the servos release the integrators and stays within 10 % of it from
   23.0 us.

.. figure:: spectrum_tt.png

   Harmonics of the four outputs over 80 to 100 us after the enable edge at
   tt, whole circuit with the extracted core, at code 16 (``signoff sim
   signoff/quadrature.toml osc --corner tt`` of this revision,
   scripts/plot_spectrum.py). HD2 dominates at -45.5 to -48.6 dBc.

Layout
------

.. figure:: core_layout.png

   The drawn core, about 662 x 501 um: both elements with C1, C2, R1 to R3,
   the servos and the z1 dummy (layout/core.tcl, ``make gds``,
   scripts/plot_layout.py).

The core is drawn in Magic from the kit's device generators, with zero DRC
errors in the kit's deck and an LVS match (``signoff run signoff/core.toml``).
Its ports are labelled on metal3 at its right edge. The bias block, refgen,
the DAC, the AGC, the squarer and the level shifters are not drawn yet, and
their figures come from schematics with estimated loads on the top-level
routes (50 fF on each output, 20 fF on the squarer's output and on each code
line). The trim-search logic is placed and routed by the stock OpenROAD flow
on a 170 x 170 um block (``make flow``), with zero routing, antenna and DRC
violations apart from the global density rules (Activ, GatPoly, Metal1 to
Metal5, TopMetal1 and 2, LBE), which the chip's fill must meet and which a
block without fill reports once each.

Integration notes
-----------------

* Drive en from 3.3 V logic. Hold en low while vdd comes up. With en tied to
  vdd, or rising with it, the loop latches at DC and never oscillates. Its
  rising edge alone starts the oscillator, and the outputs settle within
  40 us. While en is low the oscillator stops and vctl is preset to excess
  gain. iref, the AGC's preset and the A2 stage's tail still draw current.
* Load each output with no more than 2 pF to vss, and each pair with no less
  than 40 kOhm. vcm and vref take gate loads only.
* Start the trim search at least 30 us after en rises. Give clk within the
  accuracy that the frequency needs, because the search measures against it.
* Keep the trim code steady while the macro runs. A code change moves the
  frequency at once. The amplitude takes longer to settle, and a large
  downward step, for example from 31 to 0, stops the oscillation until the
  loop starts again.

Open items
----------

The items that are not met yet stand in the project's signoff/pending, and
the sign-off run prints them. A 100 us whole-circuit run takes 210 s of CPU
with the extracted core (``make benchmark`` before the servos were
enlarged), against an aim of 180 s. The stretch rows are missed: THD is 0.64
to 0.78 % against 0.3 %, and the Leeson estimate of the phase noise at
100 kHz is -86 to -90 dBc/Hz against -125 dBc/Hz (osc and pn at tt, slow and
fast with the extracted core, CI run of d05d168). The trim search on
transistors was run at tt only.
